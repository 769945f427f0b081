use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use sha2::{Digest, Sha256};

use crate::deck::include_target;

/// The lines of one section of the combined model library, with every include made absolute.
///
/// A deck could name the section with `.lib FILE tt`, but ngspice then reads the files of every
/// section of the library (6.4 s a parse here, against 0.4 s for the section's own files), and a
/// Monte Carlo sample is one parse. The section's lines in their order load the same models.
#[derive(Debug, Clone, PartialEq)]
pub struct ModelSection {
    pub library: PathBuf,
    pub section: String,
    pub lines: Vec<String>,
    /// Line numbers in the library of the section's `.lib` and `.endl`, and of each kept line.
    pub opens: usize,
    pub closes: usize,
    pub numbers: Vec<usize>,
}

fn directive(line: &str) -> Option<(String, Vec<&str>)> {
    let trimmed = line.trim();
    if !trimmed.starts_with('.') {
        return None;
    }
    let mut words = trimmed.split_whitespace();
    let head = words.next()?.to_ascii_lowercase();
    Some((head, words.collect()))
}

fn unquote(word: &str) -> &str {
    word.trim_matches(|c| c == '"' || c == '\'')
}

impl ModelSection {
    pub fn read(library: &Path, section: &str) -> Result<ModelSection> {
        let text = std::fs::read_to_string(library)
            .with_context(|| format!("cannot read the model library {}", library.display()))?;
        let base = library.parent().unwrap_or(Path::new("."));
        let mut lines = Vec::new();
        let mut numbers = Vec::new();
        let mut opens = 0;
        let mut closes = 0;
        let mut inside = false;
        for (number, line) in text.lines().enumerate() {
            let place = format!("{}:{}", library.display(), number + 1);
            if inside && let Some(file) = include_target(line) {
                let path = base.join(file);
                if !path.is_file() {
                    bail!("{place}: included file {} is missing", path.display());
                }
                lines.push(format!(".include {}", path.display()));
                numbers.push(number + 1);
                continue;
            }
            let Some((head, words)) = directive(line) else {
                if inside && !line.trim().is_empty() && !line.trim_start().starts_with('*') {
                    bail!("{place}: unexpected line in section {section}: {line}");
                }
                continue;
            };
            match head.as_str() {
                ".lib" if closes == 0 && words.len() == 1 && words[0].eq_ignore_ascii_case(section) => {
                    inside = true;
                    opens = number + 1;
                }
                ".endl" if inside => {
                    inside = false;
                    closes = number + 1;
                }
                ".param" if inside => {
                    lines.push(line.trim().to_string());
                    numbers.push(number + 1);
                }
                _ if inside => bail!("{place}: unexpected line in section {section}: {line}"),
                _ => {}
            }
        }
        if closes == 0 || lines.is_empty() {
            bail!("{} has no section {section}", library.display());
        }
        Ok(ModelSection { library: library.to_path_buf(), section: section.to_string(), lines, opens, closes, numbers })
    }

    pub fn text(&self) -> String {
        let mut text = format!("* section {} of {}\n", self.section, self.library.display());
        for line in &self.lines {
            text.push_str(line);
            text.push('\n');
        }
        text
    }
}

/// The section's lines with `MC_MM_SWITCH` set to 0, everything else the same.
pub fn without_mismatch(lines: &[String]) -> Result<Vec<String>> {
    let mut found = 0;
    let mut result = Vec::with_capacity(lines.len());
    for line in lines {
        let lower = line.trim().to_ascii_lowercase();
        let assignment = lower.strip_prefix(".param").map(|rest| rest.trim_start());
        match assignment.and_then(|rest| rest.strip_prefix("mc_mm_switch")) {
            Some(value) if value.trim_start().starts_with('=') => {
                if value.matches('=').count() != 1 {
                    bail!("{line} sets more than MC_MM_SWITCH");
                }
                found += 1;
                result.push(".param MC_MM_SWITCH=0".to_string());
            }
            _ => result.push(line.clone()),
        }
    }
    if found != 1 {
        bail!("{found} lines set MC_MM_SWITCH, and exactly one must");
    }
    Ok(result)
}

/// Every file that a deck loads, nested includes and libraries followed, in a stable order.
/// The deck itself must name its files by absolute path, because a worker resolves a relative
/// one against its own run folder.
pub fn loaded_files(deck: &str) -> Result<Vec<PathBuf>> {
    let mut found = BTreeSet::new();
    let mut pending: Vec<PathBuf> = Vec::new();
    collect(deck, None, "deck", &mut found, &mut pending)?;
    while let Some(path) = pending.pop() {
        let text = std::fs::read_to_string(&path)
            .with_context(|| format!("cannot read {}", path.display()))?;
        let dir = path.parent().unwrap_or(Path::new(".")).to_path_buf();
        collect(&text, Some(&dir), &path.display().to_string(), &mut found, &mut pending)?;
    }
    Ok(found.into_iter().collect())
}

fn collect(
    text: &str,
    base: Option<&Path>,
    source: &str,
    found: &mut BTreeSet<PathBuf>,
    pending: &mut Vec<PathBuf>,
) -> Result<()> {
    for (number, line) in text.lines().enumerate() {
        let file = match (include_target(line), directive(line)) {
            (Some(file), _) => file,

            // a .lib line with one word opens a section; with two it loads one
            (None, Some((head, words))) if head == ".lib" && words.len() == 2 => unquote(words[0]).to_string(),
            _ => continue,
        };
        let path = match base {
            Some(base) => base.join(&file),
            None if Path::new(&file).is_absolute() => PathBuf::from(&file),
            None => bail!("{source}:{}: {file} is not an absolute path", number + 1),
        };
        if !path.is_file() {
            bail!("{source}:{}: loaded file {} is missing", number + 1, path.display());
        }
        if found.insert(path.clone()) {
            pending.push(path);
        }
    }
    Ok(())
}

/// SHA-256 over the names and contents of the files, so an edit of a model file in place
/// changes every cache key of the decks that load it.
pub fn contents_digest(files: &[PathBuf]) -> Result<String> {
    let mut hasher = Sha256::new();
    for path in files {
        let bytes = std::fs::read(path).with_context(|| format!("cannot read {}", path.display()))?;
        hasher.update(path.display().to_string().as_bytes());
        hasher.update([0]);
        hasher.update((bytes.len() as u64).to_le_bytes());
        hasher.update(&bytes);
    }
    Ok(hex(&hasher.finalize()))
}

pub fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::scratch::ScratchFolder;

    fn scratch(name: &str) -> ScratchFolder {
        let dir = ScratchFolder::temporary(&format!("models-{name}")).unwrap();
        std::fs::create_dir(dir.join("sub")).unwrap();
        dir
    }

    #[test]
    fn section_lines_and_nested_files() {
        let dir = scratch("section");
        std::fs::write(dir.join("sub/a.spice"), ".include b.spice\n.param x=1\n").unwrap();
        std::fs::write(dir.join("sub/b.spice"), ".model m nmos\n").unwrap();
        std::fs::write(dir.join("c.spice"), "* c\n").unwrap();
        std::fs::write(
            dir.join("lib.spice"),
            "* library\n.lib tt\n.param s=0\n.include sub/a.spice\n.endl tt\n.lib ss\n.include c.spice\n.endl ss\n",
        )
        .unwrap();
        let section = ModelSection::read(&dir.join("lib.spice"), "tt").unwrap();
        assert_eq!(section.lines.len(), 2);
        assert_eq!(section.lines[0], ".param s=0");
        assert_eq!((section.opens, section.closes, section.numbers.clone()), (2, 5, vec![3, 4]));

        let files = loaded_files(&section.text()).unwrap();
        assert_eq!(files, vec![dir.join("sub/a.spice"), dir.join("sub/b.spice")]);

        // one changed model value changes the digest
        let before = contents_digest(&files).unwrap();
        std::fs::write(dir.join("sub/b.spice"), ".model m nmos vth0=0.5\n").unwrap();
        assert_ne!(before, contents_digest(&files).unwrap());
    }

    #[test]
    fn missing_section_and_files_fail() {
        let dir = scratch("missing");
        std::fs::write(dir.join("lib.spice"), ".lib tt\n.include gone.spice\n.endl tt\n").unwrap();
        let error = ModelSection::read(&dir.join("lib.spice"), "tt").unwrap_err();
        assert!(error.to_string().contains("gone.spice"), "{error}");
        assert!(ModelSection::read(&dir.join("lib.spice"), "nokit").is_err());
        assert!(ModelSection::read(&dir.join("nokit.spice"), "tt").is_err());
        assert!(loaded_files(".include nokit.spice\n").is_err());
        assert!(loaded_files(&format!(".include {}\n", dir.join("nokit.spice").display())).is_err());

        // a relative path would resolve against each worker's own folder
        std::fs::write(dir.join("here.spice"), "* here\n").unwrap();
        let relative = loaded_files(".include here.spice\n").unwrap_err();
        assert!(relative.to_string().contains("not an absolute path"), "{relative}");
    }
}
