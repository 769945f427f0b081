use std::io::ErrorKind;
use std::ops::Deref;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::{Context, Result, bail};

static NEXT: AtomicUsize = AtomicUsize::new(0);

/// Renames of an occupied target before `publish` gives up.
const PUBLISH_TRIES: usize = 8;

/// `STEM-PID-N`, a name that no other call of this process takes, nor another live process.
fn unique(stem: &str) -> String {
    format!("{stem}-{}-{}", std::process::id(), NEXT.fetch_add(1, Ordering::Relaxed))
}

/// A folder of its own, removed with everything in it when the value is dropped, also while a
/// panic unwinds.
#[derive(Debug)]
pub struct ScratchFolder {
    path: PathBuf,
}

impl ScratchFolder {
    /// A new empty folder `invarro-NAME-PID-N` in the system's temporary folder.
    pub fn temporary(name: &str) -> Result<ScratchFolder> {
        ScratchFolder::inside(&std::env::temp_dir(), &format!("invarro-{name}"))
    }

    /// A new empty folder `NAME-PID-N` inside `parent`, which is made when missing. The path is
    /// absolute, so that a deck can include files from it wherever ngspice runs.
    pub fn inside(parent: &Path, name: &str) -> Result<ScratchFolder> {
        std::fs::create_dir_all(parent).with_context(|| format!("cannot create {}", parent.display()))?;
        let parent = parent.canonicalize().with_context(|| format!("cannot resolve {}", parent.display()))?;
        loop {
            let path = parent.join(unique(name));
            match std::fs::create_dir(&path) {
                Ok(()) => return Ok(ScratchFolder { path }),

                // left by an earlier process of the same id
                Err(error) if error.kind() == ErrorKind::AlreadyExists => continue,
                Err(error) => return Err(error).with_context(|| format!("cannot create {}", path.display())),
            }
        }
    }

    pub fn path(&self) -> &Path {
        &self.path
    }
}

impl Deref for ScratchFolder {
    type Target = Path;

    fn deref(&self) -> &Path {
        &self.path
    }
}

impl AsRef<Path> for ScratchFolder {
    fn as_ref(&self) -> &Path {
        &self.path
    }
}

impl Drop for ScratchFolder {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.path);
    }
}

/// Moves the finished folder `from` to `to`, replacing what stands there, so that a reader of
/// `to` never finds a folder half written. A rename cannot replace a folder that holds files, so
/// the old one is first renamed aside and then removed, and `to` is missing in between.
pub fn publish(from: &Path, to: &Path) -> Result<()> {
    let name = to.file_name().with_context(|| format!("{} names no folder", to.display()))?.to_string_lossy().to_string();
    for _ in 0..PUBLISH_TRIES {
        match std::fs::rename(from, to) {
            Ok(()) => return Ok(()),
            Err(error) if matches!(error.kind(), ErrorKind::DirectoryNotEmpty | ErrorKind::AlreadyExists) => {
                let aside = to.with_file_name(unique(&format!("{name}.old")));
                match std::fs::rename(to, &aside) {
                    Ok(()) => std::fs::remove_dir_all(&aside).with_context(|| format!("cannot remove {}", aside.display()))?,
                    // another run moved it first
                    Err(error) if error.kind() == ErrorKind::NotFound => {}
                    Err(error) => return Err(error).with_context(|| format!("cannot move {} aside", to.display())),
                }
            }
            Err(error) => return Err(error).with_context(|| format!("cannot move {} to {}", from.display(), to.display())),
        }
    }
    bail!("{} was occupied again at each of {PUBLISH_TRIES} tries to move {} there", to.display(), from.display())
}

/// Writes `text` to `path` under a name of its own beside it and renames it into place, so that a
/// reader finds the old file or the new one whole.
pub fn write_whole(path: &Path, text: &str) -> Result<()> {
    let name = path.file_name().with_context(|| format!("{} names no file", path.display()))?.to_string_lossy().to_string();
    let partial = path.with_file_name(unique(&format!(".{name}.partial")));
    std::fs::write(&partial, text).with_context(|| format!("cannot write {}", partial.display()))?;
    if let Err(error) = std::fs::rename(&partial, path) {
        let _ = std::fs::remove_file(&partial);
        return Err(error).with_context(|| format!("cannot move {} to {}", partial.display(), path.display()));
    }
    Ok(())
}

/// Counts from a test binary that ran some of its own tests in a child process.
#[derive(Debug)]
pub struct ChildTests {
    pub passed: usize,
    pub failed: usize,
    /// Standard output and error of the child.
    pub output: String,
}

/// Runs the named tests of the running test binary in a child process whose temporary folder
/// is `temporary`, tests marked `#[ignore]` among them when `ignored`. Each name must match one
/// test exactly, because a name that matches none would run nothing and still pass.
pub fn run_tests_alone(names: &[&str], ignored: bool, temporary: &Path) -> Result<ChildTests> {
    let exe = std::env::current_exe().context("cannot find the running test binary")?;
    let mut command = Command::new(&exe);
    command.args(names).args(["--exact", "--nocapture", "--test-threads=1"]).env("TMPDIR", temporary);

    // Session::new moves the whole process into a scratch folder for a moment, so a child started
    // meanwhile from another test's thread would begin in a folder that is then removed
    command.current_dir(env!("CARGO_MANIFEST_DIR"));
    if ignored {
        command.arg("--ignored");
    }
    let run = command.output().with_context(|| format!("cannot run {}", exe.display()))?;
    let output = format!("{}{}", String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr));

    // the summary line reads `test result: ok. 2 passed; 0 failed; 0 ignored; ...`
    let summary = output
        .lines()
        .find_map(|line| line.strip_prefix("test result: "))
        .with_context(|| format!("{} printed no test result:\n{output}", exe.display()))?;
    let count = |word: &str| -> Result<usize> {
        summary
            .split(';')
            .find_map(|part| part.trim().trim_start_matches(|c: char| !c.is_ascii_digit()).strip_suffix(word))
            .and_then(|number| number.trim().parse().ok())
            .with_context(|| format!("no count of {word} tests in `{summary}`"))
    };
    let (passed, failed) = (count("passed")?, count("failed")?);
    if passed + failed != names.len() {
        bail!("{} tests ran of the {} named:\n{output}", passed + failed, names.len());
    }
    if run.status.success() != (failed == 0) {
        bail!("the child ended {} with {failed} failed tests:\n{output}", run.status);
    }
    Ok(ChildTests { passed, failed, output })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn entries(folder: &Path) -> usize {
        std::fs::read_dir(folder).unwrap().count()
    }

    #[test]
    fn dropped_folders_go_with_their_contents() {
        let parent = ScratchFolder::temporary("scratch-parent").unwrap();
        let first = ScratchFolder::inside(&parent, "first").unwrap();
        let second = ScratchFolder::inside(&parent, "first").unwrap();
        assert_ne!(first.path(), second.path());
        assert!(first.is_absolute() && first.is_dir() && second.is_dir());
        std::fs::create_dir_all(first.join("nested/deeper")).unwrap();
        std::fs::write(first.join("nested/deeper/file.txt"), "text").unwrap();
        assert_eq!(entries(&parent), 2);

        drop(first);
        assert_eq!(entries(&parent), 1);
        drop(second);
        assert_eq!(entries(&parent), 0);
    }

    #[test]
    fn a_relative_parent_gives_an_absolute_folder() {
        let parent = ScratchFolder::temporary("scratch-relative").unwrap();
        let relative = Path::new("..").join(parent.file_name().unwrap());
        let inner = ScratchFolder::inside(&parent.join(&relative), "inner").unwrap();
        assert!(inner.is_absolute(), "{}", inner.display());
        assert_eq!(inner.parent().unwrap(), parent.path());
    }

    #[test]
    fn a_file_in_the_way_fails() {
        let parent = ScratchFolder::temporary("scratch-blocked").unwrap();
        std::fs::write(parent.join("file"), "").unwrap();
        let error = ScratchFolder::inside(&parent.join("file"), "inner").unwrap_err();
        assert!(format!("{error:#}").contains("cannot create"), "{error:#}");
    }

    #[test]
    #[ignore = "fails on purpose inside its scratch folder; a_test_run_leaves_no_folder_behind runs it"]
    fn fails_inside_its_folder() {
        let folder = ScratchFolder::temporary("failing").unwrap();
        std::fs::write(folder.join("file.txt"), "text").unwrap();
        println!("scratch folder {}", folder.display());
        panic!("failing on purpose");
    }

    #[test]
    #[ignore = "leaves a folder on purpose; a_test_run_leaves_no_folder_behind runs it"]
    fn leaves_a_folder() {
        std::fs::create_dir(std::env::temp_dir().join("invarro-left-on-purpose")).unwrap();
    }

    #[test]
    fn a_test_run_leaves_no_folder_behind() {
        // tests of every module that makes scratch
        let passing = [
            "arcs::tests::samples_are_optional",
            "jobs::cache::tests::truncated_or_unfit_entry_is_not_used",
            "kit::extract::tests::netlist_of_a_configuration",
            "kit::models::tests::section_lines_and_nested_files",
            "ngspice::session::tests::nested_includes_are_inlined",
            "scratch::tests::dropped_folders_go_with_their_contents",
            "variation::draws::tests::scratch_library",
            "variation::global::tests::same_seed_same_copies_and_two_seeds_differ",
            "variation::global::tests::seed_folders_outlive_their_samples",
            "variation::report::tests::scratch_kit_report",
        ];
        let temporary = ScratchFolder::temporary("child-tmp").unwrap();
        let run = run_tests_alone(&passing, false, &temporary).unwrap();
        assert_eq!((run.passed, run.failed), (passing.len(), 0), "{}", run.output);
        assert_eq!(entries(&temporary), 0, "{}", run.output);

        // a test that panics still removes its folder
        let run = run_tests_alone(&["scratch::tests::fails_inside_its_folder"], true, &temporary).unwrap();
        assert_eq!((run.passed, run.failed), (0, 1), "{}", run.output);
        let printed = run.output.lines().find_map(|line| line.split_once("scratch folder ").map(|(_, path)| path)).expect("the failing test names its folder");
        assert!(Path::new(printed).starts_with(temporary.path()), "{printed}");
        assert_eq!(entries(&temporary), 0, "{}", run.output);

        // and the count sees a folder that is left
        let run = run_tests_alone(&["scratch::tests::leaves_a_folder"], true, &temporary).unwrap();
        assert_eq!((run.passed, run.failed), (1, 0), "{}", run.output);
        assert_eq!(entries(&temporary), 1);

        // a name that matches no test is refused
        let error = run_tests_alone(&["scratch::tests::nokit"], false, &temporary).unwrap_err();
        assert!(format!("{error:#}").contains("0 tests ran of the 1 named"), "{error:#}");
    }

    fn files(folder: &Path) -> Vec<(String, String)> {
        let mut found: Vec<(String, String)> = std::fs::read_dir(folder)
            .unwrap()
            .map(|entry| {
                let path = entry.unwrap().path();
                (path.file_name().unwrap().to_string_lossy().to_string(), std::fs::read_to_string(&path).unwrap())
            })
            .collect();
        found.sort();
        found
    }

    #[test]
    fn publish_replaces_whole_folders() {
        let parent = ScratchFolder::temporary("publish").unwrap();
        let to = parent.path().join("extracted");

        // into an empty place, then over a folder with other files
        for (round, names) in [(0, vec!["a", "b"]), (1, vec!["c"])] {
            let from = parent.path().join(format!("new{round}"));
            std::fs::create_dir_all(&from).unwrap();
            for name in &names {
                std::fs::write(from.join(name), format!("{round}")).unwrap();
            }
            publish(&from, &to).unwrap();
            assert!(!from.exists());
            let expected: Vec<(String, String)> = names.iter().map(|n| (n.to_string(), format!("{round}"))).collect();
            assert_eq!(files(&to), expected);
        }

        // nothing is left aside
        let left: Vec<String> = std::fs::read_dir(parent.path()).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().to_string()).collect();
        assert_eq!(left, ["extracted"]);
    }

    #[test]
    fn concurrent_publishers_leave_one_whole_folder() {
        let parent = ScratchFolder::temporary("publish").unwrap();
        let to = parent.path().join("extracted");
        let runs = 6;
        let barrier = std::sync::Barrier::new(runs);
        std::thread::scope(|scope| {
            for run in 0..runs {
                let (to, barrier, parent) = (&to, &barrier, parent.path());
                scope.spawn(move || {
                    let from = parent.join(format!("run{run}"));
                    std::fs::create_dir_all(&from).unwrap();
                    for name in ["inv_1.spice", "dfrtp_4.spice"] {
                        std::fs::write(from.join(name), format!("{run}")).unwrap();
                    }
                    barrier.wait();
                    publish(&from, to).unwrap();
                });
            }
        });
        let found = files(&to);
        assert_eq!(found.len(), 2);
        assert_eq!(found[0].1, found[1].1, "{found:?}");
        assert_eq!(std::fs::read_dir(parent.path()).unwrap().count(), 1);
    }

    #[test]
    fn whole_files_replace_old_ones_and_leave_nothing_else() {
        let parent = ScratchFolder::temporary("publish").unwrap();
        let path = parent.path().join("library.lib");
        write_whole(&path, "old").unwrap();
        write_whole(&path, "new").unwrap();
        assert_eq!(files(parent.path()), [("library.lib".to_string(), "new".to_string())]);

        // a folder in the way fails, and the partial file goes
        std::fs::create_dir_all(parent.path().join("taken/inner")).unwrap();
        assert!(write_whole(&parent.path().join("taken"), "text").is_err());
        assert_eq!(std::fs::read_dir(parent.path()).unwrap().count(), 2);
        assert!(write_whole(&parent.path().join("absent/library.lib"), "text").is_err());
    }

    #[test]
    fn publish_of_a_missing_folder_fails() {
        let parent = ScratchFolder::temporary("publish").unwrap();
        let error = publish(&parent.path().join("absent"), &parent.path().join("extracted")).unwrap_err();
        assert!(format!("{error:#}").contains("cannot move"), "{error:#}");
        assert!(publish(&parent.path().join("absent"), Path::new("/")).is_err());
    }
}
