use std::fs;
use std::path::{Path, PathBuf};

// Top layer first
const LAYERS: [&[&str]; 3] = [
    &["main", "benchmark", "histograms", "bench", "variation"],
    &["characterise", "arcs", "jobs", "measure", "liberty"],
    &["kit", "ngspice", "stats", "deck", "scratch"],
];

struct Report {
    files: usize,
    references: usize,
    problems: Vec<String>,
}

fn layer(module: &str) -> Option<usize> {
    LAYERS.iter().position(|names| names.contains(&module))
}

fn is_ident(c: char) -> bool {
    c.is_alphanumeric() || c == '_'
}

fn line_of(chars: &[char], offset: usize) -> usize {
    chars[..offset.min(chars.len())]
        .iter()
        .filter(|&&c| c == '\n')
        .count()
        + 1
}

fn skip_space(chars: &[char], mut index: usize) -> usize {
    while chars.get(index).is_some_and(|c| c.is_whitespace()) {
        index += 1;
    }
    index
}

fn read_ident(chars: &[char], start: usize) -> (String, usize) {
    let mut end = start;
    while chars.get(end).copied().is_some_and(is_ident) {
        end += 1;
    }
    (chars[start..end].iter().collect(), end)
}

fn word_at(chars: &[char], index: usize, word: &str) -> bool {
    let length = word.chars().count();
    index + length <= chars.len()
        && chars[index..index + length]
            .iter()
            .copied()
            .eq(word.chars())
        && (index == 0 || !is_ident(chars[index - 1]))
        && !chars.get(index + length).copied().is_some_and(is_ident)
}

// Comments and literals
//
// Everything inside a comment, string, byte string or character literal becomes a space, so
// offsets and line numbers stay those of the file. An unterminated one is an error at its start.

fn strip(text: &str) -> Result<Vec<char>, (usize, &'static str)> {
    let mut chars: Vec<char> = text.chars().collect();
    let mut index = 0;
    while index < chars.len() {
        let end = match (chars[index], chars.get(index + 1)) {
            ('/', Some('/')) => chars[index..]
                .iter()
                .position(|&c| c == '\n')
                .map_or(chars.len(), |at| index + at),
            ('/', Some('*')) => block_comment_end(&chars, index)?,
            ('"', _) => string_end(&chars, index)?,
            ('\'', _) => character_end(&chars, index)?,
            _ => {
                index += 1;
                continue;
            }
        };
        for c in &mut chars[index..end] {
            if *c != '\n' {
                *c = ' ';
            }
        }
        index = end;
    }
    Ok(chars)
}

fn block_comment_end(chars: &[char], start: usize) -> Result<usize, (usize, &'static str)> {
    let mut depth = 0;
    let mut index = start;
    while index + 1 < chars.len() {
        match (chars[index], chars[index + 1]) {
            ('/', '*') => {
                depth += 1;
                index += 2;
            }
            ('*', '/') => {
                depth -= 1;
                index += 2;
                if depth == 0 {
                    return Ok(index);
                }
            }
            _ => index += 1,
        }
    }
    Err((start, "block comment is not closed"))
}

fn string_end(chars: &[char], quote: usize) -> Result<usize, (usize, &'static str)> {
    let hashes = chars[..quote]
        .iter()
        .rev()
        .take_while(|&&c| c == '#')
        .count();
    let prefix = quote - hashes;
    let token_start = |at: usize| at == 0 || !is_ident(chars[at - 1]);
    let raw = prefix >= 1
        && chars[prefix - 1] == 'r'
        && (token_start(prefix - 1)
            || (prefix >= 2 && matches!(chars[prefix - 2], 'b' | 'c') && token_start(prefix - 2)));

    if raw {
        let closing: Vec<char> = std::iter::once('"')
            .chain(std::iter::repeat_n('#', hashes))
            .collect();
        return chars[quote + 1..]
            .windows(closing.len())
            .position(|window| window == closing.as_slice())
            .map(|at| quote + 1 + at + closing.len())
            .ok_or((quote, "raw string is not closed"));
    }

    let mut index = quote + 1;
    while index < chars.len() {
        match chars[index] {
            '\\' => index += 2,
            '"' => return Ok(index + 1),
            _ => index += 1,
        }
    }
    Err((quote, "string is not closed"))
}

// A quote that is not a character literal starts a lifetime or a label, and only the quote goes.
fn character_end(chars: &[char], quote: usize) -> Result<usize, (usize, &'static str)> {
    match (chars.get(quote + 1), chars.get(quote + 2)) {
        (Some('\\'), _) => chars
            .get(quote + 3..)
            .and_then(|rest| rest.iter().position(|&c| c == '\'' || c == '\n'))
            .filter(|&at| chars[quote + 3 + at] == '\'')
            .map(|at| quote + 3 + at + 1)
            .ok_or((quote, "character literal is not closed")),
        (Some(c), Some('\'')) if *c != '\n' => Ok(quote + 3),
        _ => Ok(quote + 1),
    }
}

// References to top-level modules
//
// Paths are `ROOT::name` and the first segment of each item in a grouped `ROOT::{...}`, nested
// groups included. Not followed: a `super::` chain that climbs out of its top-level module,
// aliases of the crate root (`use crate as c`, `extern crate self as c`), `#[path]` attributes
// and paths written inside strings, such as serde's `with = "crate::..."`.

fn references(chars: &[char], root: &str) -> Result<Vec<(String, usize)>, (usize, &'static str)> {
    let mut found = Vec::new();
    let root_length = root.chars().count();
    for index in 0..chars.len() {
        if !word_at(chars, index, root) {
            continue;
        }
        let colons = skip_space(chars, index + root_length);
        if chars.get(colons..colons + 2) != Some(&[':', ':']) {
            continue;
        }

        let next = skip_space(chars, colons + 2);
        match chars.get(next) {
            Some('{') => {
                group(chars, next + 1, &mut found)?;
            }
            Some('*') => return Err((next, "glob import of the crate root")),
            Some(&c) if is_ident(c) => found.push((read_ident(chars, next).0, next)),
            _ => return Err((next, "path breaks off after the crate root")),
        }
    }
    Ok(found)
}

fn group(
    chars: &[char],
    mut index: usize,
    found: &mut Vec<(String, usize)>,
) -> Result<usize, (usize, &'static str)> {
    let open = index - 1;
    loop {
        index = skip_space(chars, index);
        match chars.get(index) {
            None => return Err((open, "grouped import is not closed")),
            Some('}') => return Ok(index + 1),
            Some(',') => index += 1,
            Some('{') => index = group(chars, index + 1, found)?,
            Some('*') => return Err((index, "glob import of the crate root")),
            Some(&c) if is_ident(c) => {
                let (name, after) = read_ident(chars, index);
                if name != "self" {
                    found.push((name, index));
                }
                index = item_end(chars, after).ok_or((open, "grouped import is not closed"))?;
            }
            Some(_) => return Err((index, "grouped import has an item that is not a path")),
        }
    }
}

fn item_end(chars: &[char], mut index: usize) -> Option<usize> {
    let mut depth = 0;
    loop {
        match chars.get(index)? {
            '{' => depth += 1,
            '}' if depth == 0 => return Some(index),
            '}' => depth -= 1,
            ',' if depth == 0 => return Some(index),
            _ => {}
        }
        index += 1;
    }
}

// Layer check

fn module_of(path: &str) -> Option<String> {
    let inside = path.strip_prefix("src/")?;
    let first = inside.split('/').next()?;
    if inside.contains('/') {
        Some(first.to_string())
    } else {
        first.strip_suffix(".rs").map(str::to_string)
    }
}

fn check(files: &[(&str, &str)]) -> Report {
    let mut report = Report {
        files: 0,
        references: 0,
        problems: Vec::new(),
    };

    // Modules declared by the crate root
    match files.iter().find(|(path, _)| *path == "src/lib.rs") {
        None => report.problems.push("src/lib.rs is missing".to_string()),
        Some((path, text)) => match strip(text) {
            Err((offset, what)) => report.problems.push(format!(
                "{path}:{}: {what}",
                line_of(&text.chars().collect::<Vec<_>>(), offset)
            )),
            Ok(chars) => {
                for index in 0..chars.len() {
                    if !word_at(&chars, index, "mod") {
                        continue;
                    }
                    let start = skip_space(&chars, index + 3);
                    let (name, _) = read_ident(&chars, start);
                    if layer(&name).is_none() {
                        report.problems.push(format!(
                            "{path}:{}: module `{name}` has no place in the layer order",
                            line_of(&chars, index)
                        ));
                    }
                }
            }
        },
    }

    // References from each file
    for (path, text) in files.iter().filter(|(path, _)| *path != "src/lib.rs") {
        let Some(module) = module_of(path) else {
            report
                .problems
                .push(format!("{path}: not a source file under src/"));
            continue;
        };
        let Some(own) = layer(&module) else {
            report.problems.push(format!(
                "{path}: module `{module}` has no place in the layer order"
            ));
            continue;
        };
        report.files += 1;

        let root = if module == "main" { "invarro" } else { "crate" };
        let scanned =
            strip(text).and_then(|chars| references(&chars, root).map(|found| (chars, found)));
        let (chars, found) = match scanned {
            Ok(scan) => scan,
            Err((offset, what)) => {
                let chars: Vec<char> = text.chars().collect();
                report
                    .problems
                    .push(format!("{path}:{}: {what}", line_of(&chars, offset)));
                continue;
            }
        };

        for (target, offset) in found {
            report.references += 1;
            let line = line_of(&chars, offset);
            match layer(&target) {
                None => report.problems.push(format!(
                    "{path}:{line}: `{target}` has no place in the layer order"
                )),
                Some(other) if other < own => report.problems.push(format!(
                    "{path}:{line}: `{module}` imports `{target}`, which stands above it"
                )),
                Some(_) => {}
            }
        }
    }
    report
}

// Source tree on disk

fn read_tree(crate_root: &Path) -> Result<Vec<(String, String)>, String> {
    fn walk(
        crate_root: &Path,
        folder: &Path,
        files: &mut Vec<(String, String)>,
    ) -> Result<(), String> {
        let entries =
            fs::read_dir(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
        for entry in entries {
            let path = entry
                .map_err(|error| format!("{}: {error}", folder.display()))?
                .path();
            let metadata =
                fs::metadata(&path).map_err(|error| format!("{}: {error}", path.display()))?;
            if metadata.is_dir() {
                walk(crate_root, &path, files)?;
            } else if path.extension().is_some_and(|extension| extension == "rs") {
                let text = fs::read_to_string(&path)
                    .map_err(|error| format!("{}: {error}", path.display()))?;
                let relative = path
                    .strip_prefix(crate_root)
                    .map_err(|error| format!("{}: {error}", path.display()))?;
                let name: Vec<String> = relative
                    .components()
                    .map(|part| part.as_os_str().to_string_lossy().into_owned())
                    .collect();
                files.push((name.join("/"), text));
            }
        }
        Ok(())
    }

    let mut files = Vec::new();
    walk(crate_root, &crate_root.join("src"), &mut files)?;
    if files.is_empty() {
        return Err(format!("{}: no .rs files under src", crate_root.display()));
    }
    files.sort();
    Ok(files)
}

fn borrowed(files: &[(String, String)]) -> Vec<(&str, &str)> {
    files
        .iter()
        .map(|(path, text)| (path.as_str(), text.as_str()))
        .collect()
}

fn case_root(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/layers")
        .join(name)
}

// The crate itself

#[test]
fn crate_keeps_its_layers() {
    let crate_root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let files = read_tree(&crate_root).unwrap_or_else(|error| panic!("{error}"));
    let report = check(&borrowed(&files));

    assert!(
        report.problems.is_empty(),
        "layer order broken:\n{}",
        report.problems.join("\n")
    );
    assert!(
        files.iter().any(|(path, _)| path == "src/main.rs"),
        "src/main.rs was not read"
    );
    assert!(
        report.files + 1 == files.len(),
        "{} of {} files were scanned",
        report.files,
        files.len() - 1
    );
    assert!(
        report.references > 0,
        "no module references were found in {} files",
        report.files
    );
}

#[test]
fn missing_src_folder_fails() {
    let error = read_tree(&case_root("absent")).unwrap_err();
    assert!(error.contains("absent/src"), "{error}");
}

#[test]
fn file_that_is_not_utf8_fails() {
    let error = read_tree(&case_root("not_utf8")).unwrap_err();
    assert!(error.contains("kit.rs"), "{error}");
}

// Small trees

const LIB: &str = "pub mod benchmark;\npub mod variation;\n\npub mod characterise;\npub mod jobs;\n\npub mod deck;\npub mod kit;\n";

fn problems(files: &[(&str, &str)]) -> Vec<String> {
    let mut tree = vec![("src/lib.rs", LIB)];
    tree.extend_from_slice(files);
    check(&tree).problems
}

fn assert_clean(files: &[(&str, &str)]) {
    let found = problems(files);
    assert!(found.is_empty(), "{found:?}");
}

fn assert_one(files: &[(&str, &str)], expected: &str) {
    let found = problems(files);
    assert!(
        found.len() == 1 && found[0].contains(expected),
        "expected `{expected}`, found {found:?}"
    );
}

#[test]
fn clean_tree_passes() {
    let files = [
        ("src/lib.rs", LIB),
        (
            "src/main.rs",
            "use invarro::characterise::Options;\nfn main() { invarro::kit::load(); }\n",
        ),
        (
            "src/benchmark.rs",
            "use crate::characterise::run;\nuse crate::variation::floor;\n",
        ),
        ("src/variation/mod.rs", "pub mod floor;\n"),
        (
            "src/variation/floor.rs",
            "use crate::jobs::Job;\nuse crate::deck::Template;\n",
        ),
        (
            "src/characterise.rs",
            "use crate::{jobs::{Job, Point}, kit::grids::KitCell};\n",
        ),
        (
            "src/jobs/mod.rs",
            "use super::search;\nuse crate::kit::models::hex;\n",
        ),
        (
            "src/kit/grids.rs",
            "use crate::kit::liberty::Group;\nuse crate::deck::include_target;\n",
        ),
        (
            "src/deck.rs",
            "pub(crate) fn include_target() {}\n#[cfg(test)]\nmod tests {\n    use super::*;\n}\n",
        ),
    ];
    let report = check(&files);
    assert!(report.problems.is_empty(), "{:?}", report.problems);
    assert_eq!(report.files, 8);
    assert_eq!(report.references, 11);
}

#[test]
fn upward_import_fails_with_file_and_line() {
    assert_one(
        &[(
            "src/kit/grids.rs",
            "use std::fs;\n\nuse crate::jobs::Job;\n",
        )],
        "src/kit/grids.rs:3: `kit` imports `jobs`",
    );
}

#[test]
fn upward_import_in_a_grouped_use_fails() {
    assert_one(
        &[(
            "src/kit/grids.rs",
            "use crate::{kit::liberty::Group, jobs::Job};\n",
        )],
        "src/kit/grids.rs:1: `kit` imports `jobs`",
    );

    let nested = "use crate::{\n    deck::{self, Template},\n    jobs::{Measure, Point},\n};\n";
    assert_one(
        &[("src/kit/grids.rs", nested)],
        "src/kit/grids.rs:3: `kit` imports `jobs`",
    );
    assert_one(
        &[("src/kit/grids.rs", "use crate::{{deck, characterise}};\n")],
        "imports `characterise`",
    );
}

#[test]
fn upward_path_in_code_and_test_block_fails() {
    assert_one(
        &[("src/deck.rs", "fn f(job: &crate :: jobs::Job) {}\n")],
        "src/deck.rs:1: `deck` imports `jobs`",
    );

    let test_block = "#[cfg(test)]\nmod tests {\n    use crate::characterise::Options;\n}\n";
    assert_one(
        &[("src/kit/header.rs", test_block)],
        "src/kit/header.rs:3: `kit` imports `characterise`",
    );
}

#[test]
fn same_layer_and_downward_imports_pass() {
    assert_clean(&[(
        "src/kit/grids.rs",
        "use crate::deck::Template;\nuse crate::kit::liberty;\n",
    )]);
    assert_clean(&[("src/jobs/mod.rs", "use crate::characterise::Options;\n")]);
    assert_clean(&[("src/variation/facts.rs", "use crate::benchmark::run;\n")]);
    assert_clean(&[(
        "src/variation/facts.rs",
        "use crate::stats::sample::mean;\nuse crate::liberty::model;\n",
    )]);
    assert_clean(&[("src/characterise.rs", "use crate::deck::Template;\n")]);
    assert_clean(&[(
        "src/main.rs",
        "use invarro::variation::report;\nfn main() { invarro::ngspice::Session::new(); }\n",
    )]);
}

#[test]
fn one_layer_past_each_boundary_fails() {
    assert_one(
        &[("src/kit/grids.rs", "use crate::liberty::model;\n")],
        "`kit` imports `liberty`",
    );
    assert_one(
        &[("src/stats/sample.rs", "use crate::measure::Edge;\n")],
        "`stats` imports `measure`",
    );
    assert_one(
        &[("src/jobs/pool.rs", "use crate::variation::floor;\n")],
        "`jobs` imports `variation`",
    );
    assert_one(
        &[("src/characterise.rs", "use crate::benchmark::run;\n")],
        "`characterise` imports `benchmark`",
    );
}

#[test]
fn folder_module_takes_its_folder_name() {
    assert_clean(&[
        (
            "src/characterise/mod.rs",
            "pub mod plan;\nuse crate::characterise::plan::Plan;\n",
        ),
        (
            "src/characterise/plan.rs",
            "use super::Options;\nuse crate::kit::grids::KitCell;\n",
        ),
    ]);
    assert_one(
        &[(
            "src/characterise/report.rs",
            "use crate::variation::report;\n",
        )],
        "src/characterise/report.rs:1: `characterise` imports `variation`",
    );
}

#[test]
fn future_bench_stands_at_the_top() {
    assert_clean(&[(
        "src/bench.rs",
        "use crate::characterise::run;\nuse crate::benchmark::Budget;\n",
    )]);
    assert_one(
        &[("src/jobs/pool.rs", "use crate::bench::Budget;\n")],
        "`jobs` imports `bench`",
    );
}

#[test]
fn unknown_module_fails() {
    assert_one(
        &[("src/widgets.rs", "use crate::kit::grids;\n")],
        "src/widgets.rs: module `widgets` has no place",
    );
    assert_one(
        &[("src/widgets/mod.rs", "")],
        "src/widgets/mod.rs: module `widgets` has no place",
    );
    assert_one(
        &[("src/kit/grids.rs", "use crate::widgets::Knob;\n")],
        "src/kit/grids.rs:1: `widgets` has no place",
    );
    assert_one(
        &[("src/main.rs", "use invarro::widgets::Knob;\n")],
        "src/main.rs:1: `widgets` has no place",
    );

    let lib = format!("{LIB}pub mod widgets;\n");
    let found = check(&[("src/lib.rs", &lib)]).problems;
    assert!(
        found.len() == 1 && found[0].contains("src/lib.rs:9: module `widgets`"),
        "{found:?}"
    );
}

#[test]
fn comments_and_strings_do_not_count() {
    let text = r####"// use crate::jobs::Job;
/// Reads `crate::characterise::Options`.
/* crate::jobs /* crate::jobs */ crate::jobs */
const A: &str = "use crate::jobs::Job; \" crate::jobs";
const B: &str = r#"crate::jobs "quoted" crate::jobs"#;
const C: &[u8] = br##"crate::jobs"#crate::jobs"##;
const D: char = '"';
const E: u8 = b'\'';
fn f<'a>(text: &'a str) -> &'a str { text }
use crate::deck::Template;
"####;
    let report = check(&[("src/lib.rs", LIB), ("src/kit/grids.rs", text)]);
    assert!(report.problems.is_empty(), "{:?}", report.problems);
    assert_eq!(report.references, 1);
}

#[test]
fn code_after_a_literal_is_still_read() {
    assert_one(
        &[(
            "src/kit/grids.rs",
            "const D: char = '\"'; use crate::jobs::Job;\n",
        )],
        "src/kit/grids.rs:1: `kit` imports `jobs`",
    );
    assert_one(
        &[(
            "src/kit/grids.rs",
            "const A: &str = r#\"a\"b\"#; use crate::jobs::Job;\n",
        )],
        "`kit` imports `jobs`",
    );
    assert_one(
        &[(
            "src/kit/grids.rs",
            "fn f<'a>(x: &'a str) { crate::jobs::run(x) }\n",
        )],
        "`kit` imports `jobs`",
    );
    assert_one(
        &[("src/kit/grids.rs", "/* a */\nuse crate::jobs::Job;\n")],
        "src/kit/grids.rs:2: `kit` imports `jobs`",
    );
}

#[test]
fn pub_crate_and_super_are_not_references() {
    let report = check(&[
        ("src/lib.rs", LIB),
        (
            "src/kit/grids.rs",
            "pub(crate) fn f() {}\nuse super::liberty;\n",
        ),
    ]);
    assert!(report.problems.is_empty(), "{:?}", report.problems);
    assert_eq!(report.references, 0);
}

#[test]
fn garbled_source_fails() {
    assert_one(
        &[(
            "src/kit/grids.rs",
            "use crate::deck;\nconst A: &str = \"open;\n",
        )],
        "src/kit/grids.rs:2: string is not closed",
    );
    assert_one(
        &[("src/kit/grids.rs", "const A: &str = r#\"open\";\n")],
        "raw string is not closed",
    );
    assert_one(
        &[("src/kit/grids.rs", "/* open /* */\n")],
        "src/kit/grids.rs:1: block comment is not closed",
    );
    assert_one(
        &[("src/kit/grids.rs", "\nuse crate::{deck, kit::grids\n")],
        "src/kit/grids.rs:2: grouped import is not closed",
    );
    assert_one(
        &[("src/kit/grids.rs", "use crate::;\n")],
        "path breaks off after the crate root",
    );
    assert_one(
        &[("src/kit/grids.rs", "const D: char = '\\';\n")],
        "character literal is not closed",
    );
}

#[test]
fn glob_of_the_crate_root_fails() {
    assert_one(
        &[("src/kit/grids.rs", "use crate::*;\n")],
        "glob import of the crate root",
    );
    assert_one(
        &[("src/kit/grids.rs", "use crate::{deck, *};\n")],
        "glob import of the crate root",
    );
}

#[test]
fn missing_lib_fails() {
    let found = check(&[("src/kit/grids.rs", "use crate::deck;\n")]).problems;
    assert_eq!(found, vec!["src/lib.rs is missing".to_string()]);
}

#[test]
fn file_outside_src_fails() {
    assert_one(
        &[("tests/layers.rs", "")],
        "tests/layers.rs: not a source file under src/",
    );
}
