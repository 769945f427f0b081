use std::io::ErrorKind;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::{Context, Result, bail};

static COUNT: AtomicUsize = AtomicUsize::new(0);

/// Renames of an occupied target before `publish` gives up.
const PUBLISH_TRIES: usize = 8;

/// A name no other folder of this process takes, and no other live process.
fn unique(stem: &str) -> String {
    format!("{stem}{}-{}", std::process::id(), COUNT.fetch_add(1, Ordering::Relaxed))
}

/// A folder of one run under `parent`, named by the process and a count, and removed with
/// everything in it when dropped.
#[derive(Debug)]
pub struct RunFolder {
    path: PathBuf,
}

impl RunFolder {
    pub fn new(parent: &Path) -> Result<RunFolder> {
        let path = parent.join(unique(""));

        // a process with the same id may have died and left its folder
        if path.exists() {
            std::fs::remove_dir_all(&path).with_context(|| format!("cannot empty {}", path.display()))?;
        }
        std::fs::create_dir_all(&path).with_context(|| format!("cannot create {}", path.display()))?;
        Ok(RunFolder { path })
    }

    pub fn path(&self) -> &Path {
        &self.path
    }
}

impl Drop for RunFolder {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.path);
    }
}

/// Moves the finished folder `from` to `to`, replacing what stands there, so that a reader of
/// `to` finds either the old folder or the new one whole. A rename cannot replace a folder that
/// holds files, so the old one is first renamed aside and then removed.
pub fn publish(from: &Path, to: &Path) -> Result<()> {
    let name = to.file_name().with_context(|| format!("{} names no folder", to.display()))?.to_string_lossy().to_string();
    for _ in 0..PUBLISH_TRIES {
        match std::fs::rename(from, to) {
            Ok(()) => return Ok(()),
            Err(error) if matches!(error.kind(), ErrorKind::DirectoryNotEmpty | ErrorKind::AlreadyExists) => {
                let aside = to.with_file_name(unique(&format!("{name}.old-")));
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
    let partial = path.with_file_name(unique(&format!(".{name}.partial-")));
    std::fs::write(&partial, text).with_context(|| format!("cannot write {}", partial.display()))?;
    if let Err(error) = std::fs::rename(&partial, path) {
        let _ = std::fs::remove_file(&partial);
        return Err(error).with_context(|| format!("cannot move {} to {}", partial.display(), path.display()));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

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
    fn run_folders_are_distinct_and_removed() {
        let parent = RunFolder::new(&std::env::temp_dir()).unwrap();
        let first = RunFolder::new(parent.path()).unwrap();
        let second = RunFolder::new(parent.path()).unwrap();
        assert_ne!(first.path(), second.path());
        std::fs::write(first.path().join("a"), "1").unwrap();
        let kept = first.path().to_path_buf();
        drop(first);
        assert!(!kept.exists());
        assert!(second.path().exists());
    }

    #[test]
    fn publish_replaces_whole_folders() {
        let parent = RunFolder::new(&std::env::temp_dir()).unwrap();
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
        let parent = RunFolder::new(&std::env::temp_dir()).unwrap();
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
        let parent = RunFolder::new(&std::env::temp_dir()).unwrap();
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
        let parent = RunFolder::new(&std::env::temp_dir()).unwrap();
        let error = publish(&parent.path().join("absent"), &parent.path().join("extracted")).unwrap_err();
        assert!(format!("{error:#}").contains("cannot move"), "{error:#}");
        assert!(publish(&parent.path().join("absent"), Path::new("/")).is_err());
    }
}
