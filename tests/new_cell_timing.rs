mod common;

use std::path::PathBuf;

use invarro::characterise::{self, Options};

const NAME: &str = "new_cell_timing";

/// The release list with its output moved to build/test/NAME, so that this test's extraction
/// leaves the release run alone.
fn release_options() -> Options {
    let root = common::root();
    let folder = format!("build/test/{NAME}");
    let text = std::fs::read_to_string(root.join("cells/release.toml")).expect("cells/release.toml");
    let cells = format!("descriptions = [\"{}\"]", root.join("cells").display());
    let moved = text.replacen("out = \"build/release/tt\"", &format!("out = \"{folder}\""), 1).replacen("descriptions = [\".\"]", &cells, 1);
    assert!(moved.contains(&folder) && moved.contains(&cells), "cells/release.toml has no out or descriptions to move");
    let dir = root.join(&folder);
    std::fs::create_dir_all(&dir).unwrap();
    let cell_list = dir.join("release.toml");
    std::fs::write(&cell_list, moved).unwrap();
    Options {
        cell_list,
        root: root.clone(),
        pdk_root: common::pdk_root(),
        exe: PathBuf::from(env!("CARGO_BIN_EXE_invarro")),
        jobs: 2,
        cache: root.join(format!("{folder}/cache")),
        out: None,
    }
}

#[test]
fn every_release_cell_prepares() {
    let prepared = characterise::prepare(&release_options()).unwrap();
    assert_eq!(prepared.list.cells.len(), 8);
}
