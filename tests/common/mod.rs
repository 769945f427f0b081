#![allow(dead_code)]

use std::path::PathBuf;

use invarro::characterise::{Options, Prepared, prepare};

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

pub fn pdk_root() -> PathBuf {
    std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| "/opt/pdk".into())
}

/// The sample's cell list with its output moved to build/test/NAME, so that the extraction of a
/// test leaves the sample's own run folder alone.
pub fn cell_list(name: &str) -> PathBuf {
    let folder = format!("build/test/{name}");
    let text = std::fs::read_to_string(root().join("cells/sample.toml")).expect("cells/sample.toml");
    let cells = format!("descriptions = [\"{}\"]", root().join("cells").display());
    let moved = text.replacen("out = \"build/sample/tt\"", &format!("out = \"{folder}\""), 1).replacen("descriptions = [\".\"]", &cells, 1);
    assert!(moved.contains(&folder) && moved.contains(&cells), "cells/sample.toml has no out or descriptions to move");
    let dir = root().join(&folder);
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join("sample.toml");
    std::fs::write(&path, moved).unwrap();
    path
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
