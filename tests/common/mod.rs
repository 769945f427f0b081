#![allow(dead_code)]

use std::path::PathBuf;

use invarro::characterise::{Options, Outcome, Prepared, prepare, run_prepared};

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Whether signoff/pending holds the row named `row`.
pub fn listed(row: &str) -> bool {
    let pending = std::fs::read_to_string(root().join("signoff/pending")).expect("signoff/pending");
    pending.lines().any(|line| line.split_whitespace().next() == Some(row))
}

/// A test's misses judged against its row on signoff/pending: with the row listed they must not be
/// gone, since a row under which nothing fails is dropped; without it there must be none.
pub fn judge_listed(row: &str, misses: &[String]) {
    if listed(row) {
        assert!(!misses.is_empty(), "{row} no longer misses; drop its row from signoff/pending");
        println!("{row}, listed on signoff/pending:\n{}", misses.join("\n"));
    } else {
        assert!(misses.is_empty(), "{row} is not listed, and the test misses:\n{}", misses.join("\n"));
    }
}

pub fn pdk_root() -> PathBuf {
    std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| "/opt/pdk".into())
}

/// A cell list of cells/ with its output moved to FOLDER below the root, so that the extraction of
/// a test leaves the list's own run folder alone.
pub fn moved_list(list: &str, folder: &str) -> PathBuf {
    let text = std::fs::read_to_string(root().join("cells").join(list)).unwrap_or_else(|_| panic!("cells/{list}"));
    let out = text.lines().find(|line| line.starts_with("out = ")).unwrap_or_else(|| panic!("cells/{list} has no out"));
    let cells = format!("descriptions = [\"{}\"]", root().join("cells").display());
    let moved = text.replacen(out, &format!("out = \"{folder}\""), 1).replacen("descriptions = [\".\"]", &cells, 1);
    assert!(moved.contains(&cells), "cells/{list} has no descriptions to move");
    let dir = root().join(folder);
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join(list);
    std::fs::write(&path, moved).unwrap();
    path
}

/// The sample's cell list moved to build/test/NAME.
pub fn cell_list(name: &str) -> PathBuf {
    moved_list("sample.toml", &format!("build/test/{name}"))
}

/// Options on a moved cell list, with a cache of the test's own in its folder.
pub fn list_options(list: &str, folder: &str, jobs: usize) -> Options {
    Options {
        cell_list: moved_list(list, folder),
        root: root(),
        pdk_root: pdk_root(),
        exe: PathBuf::from(env!("CARGO_BIN_EXE_invarro")),
        jobs,
        cache: root().join(folder).join("cache"),
        out: None,
    }
}

/// Options on the moved cell list, one worker, a cache of the test's own.
pub fn options(name: &str) -> Options {
    Options {
        cell_list: cell_list(name),
        root: root(),
        pdk_root: pdk_root(),
        exe: PathBuf::from(env!("CARGO_BIN_EXE_invarro")),
        jobs: 1,
        cache: root().join(format!("build/test/{name}/cache")),
        out: None,
    }
}

/// The moved cell list read and its netlists extracted, for tests that build their own decks.
pub fn prepared(name: &str) -> Prepared {
    prepare(&options(name)).expect("the moved sample list prepares")
}

/// The sample list characterised on two workers, with the cache that `invarro characterise
/// cells/sample.toml` uses, so that CI's own run finds every job.
pub fn characterised_sample(name: &str) -> anyhow::Result<(Options, Prepared, Outcome)> {
    let mut options = options(name);
    options.cache = root().join("build/cache");
    options.jobs = 2;
    let mut prepared = prepare(&options)?;
    let outcome = run_prepared(&options, &mut prepared)?;
    Ok((options, prepared, outcome))
}
