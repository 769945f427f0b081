use std::path::{Path, PathBuf};
use std::sync::Mutex;

use invarro::characterise::{Options, run};
use invarro::jobs::cache::Entry;
use sha2::Digest;

// runs share the cores and one cache folder, so they go one at a time
static SERIAL: Mutex<()> = Mutex::new(());

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = root().join("build/test").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn options(cell_list: &Path, cache: &Path) -> Options {
    Options {
        cell_list: cell_list.to_path_buf(),
        root: root(),
        pdk_root: std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| "/opt/pdk".into()),
        exe: PathBuf::from(env!("CARGO_BIN_EXE_invarro")),
        jobs: 2,
        cache: cache.to_path_buf(),
        out: None,
    }
}

/// The two-inverter list with some keys replaced, written beside the others.
fn variant(dir: &Path, name: &str, replace: &[(&str, &str)]) -> PathBuf {
    variant_of("two_inverters.toml", dir, name, replace)
}

/// A cell list of tests/cases with its folders made absolute, its output moved into `dir/out`
/// and some keys replaced.
fn variant_of(base: &str, dir: &Path, name: &str, replace: &[(&str, &str)]) -> PathBuf {
    let mut text = std::fs::read_to_string(root().join("tests/cases").join(base)).unwrap();
    let cases = root().join("tests/cases");
    text = text.replace("\"../../cells\", \"cells\"", &format!("\"{}\", \"{}\"", root().join("cells").display(), cases.join("cells").display()));
    text = text.replace("\"../../cells\"", &format!("\"{}\"", root().join("cells").display()));
    let out = text.lines().find_map(|l| l.strip_prefix("out = ")).unwrap().to_string();
    text = text.replace(&out, &format!("\"{}\"", dir.join("out").display()));
    for (from, to) in replace {
        assert!(text.contains(from), "{from}");
        text = text.replace(from, to);
    }
    let path = dir.join(name);
    std::fs::write(&path, text).unwrap();
    path
}

fn sha(path: &Path) -> Vec<u8> {
    std::fs::read(path).unwrap()
}

#[test]
fn bad_inputs_fail_by_name_and_write_nothing() {
    let _serial = SERIAL.lock().unwrap_or_else(|e| e.into_inner());
    let dir = scratch("bad_inputs");
    let cache = dir.join("cache");
    let out = dir.join("out");

    let unknown = variant(&dir, "unknown.toml", &[("sky130_fd_sc_hd__inv_2\"", "sky130_fd_sc_hd__nokit_1\"")]);
    let error = format!("{:#}", run(&options(&unknown, &cache)).unwrap_err());
    assert!(error.contains("sky130_fd_sc_hd__nokit_1"), "{error}");

    let garbled = variant(&dir, "garbled.toml", &[("budget = 1000", "budget = = 1000")]);
    let error = format!("{:#}", run(&options(&garbled, &cache)).unwrap_err());
    assert!(error.contains("line 8"), "{error}");

    let mut missing_kit = options(&variant(&dir, "kit.toml", &[]), &cache);
    missing_kit.pdk_root = PathBuf::from("/nonexistent/nokit");
    let error = format!("{:#}", run(&missing_kit).unwrap_err());
    assert!(error.contains("/nonexistent/nokit"), "{error}");

    let missing_list = dir.join("nokit.toml");
    let error = format!("{:#}", run(&options(&missing_list, &cache)).unwrap_err());
    assert!(error.contains("nokit.toml"), "{error}");

    assert!(!out.exists(), "a failed run wrote {}", out.display());
}

#[test]
fn budget_and_leaving_out() {
    let _serial = SERIAL.lock().unwrap_or_else(|e| e.into_inner());
    let dir = scratch("budget");
    let cache = dir.join("cache");
    let signoff_list = root().join("signoff/sample.toml");
    let signoff_before = sha(&signoff_list);

    // a full run, to learn its transient count
    let full = run(&options(&variant(&dir, "full.toml", &[]), &cache)).unwrap();
    assert!(full.left_out.is_empty(), "{:?}", full.left_out);
    let count = full.transients;
    let text = std::fs::read_to_string(&full.library).unwrap();
    assert!(text.contains("cell (\"sky130_fd_sc_hd__inv_2\")"));

    // exactly at the budget it runs; one short, it stops and writes no library
    let exact = variant(&dir, "exact.toml", &[("budget = 1000", &format!("budget = {count}"))]);
    std::fs::remove_dir_all(dir.join("out")).unwrap();
    assert_eq!(run(&options(&exact, &cache)).unwrap().transients, count);
    std::fs::remove_dir_all(dir.join("out")).unwrap();
    let short = variant(&dir, "short.toml", &[("budget = 1000", &format!("budget = {}", count - 1))]);
    let error = format!("{:#}", run(&options(&short, &cache)).unwrap_err());
    assert!(error.contains("budget"), "{error}");
    assert!(!dir.join("out/invarro_test_two_inverters.lib").exists());
    assert!(!dir.join("out/invarro_test_two_inverters.report.txt").exists());

    // a garbled transition in one cached result leaves that cell out, and only that cell
    let mut garbled = 0;
    for shard in std::fs::read_dir(&cache).unwrap() {
        for file in std::fs::read_dir(shard.unwrap().path()).unwrap() {
            let path = file.unwrap().path();
            let mut entry: Entry = serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
            if entry.id.starts_with("sky130_fd_sc_hd__inv_2/timing/round0/0") {
                entry.result.points[0][0][1] = -1e-12;
                std::fs::write(&path, serde_json::to_string(&entry).unwrap()).unwrap();
                garbled += 1;
            }
        }
    }
    assert_eq!(garbled, 1);
    let outcome = run(&options(&variant(&dir, "full.toml", &[]), &cache)).unwrap();
    assert_eq!(outcome.left_out.len(), 1);
    assert_eq!(outcome.left_out[0].0, "sky130_fd_sc_hd__inv_2");
    assert!(outcome.left_out[0].1.contains("not positive"), "{}", outcome.left_out[0].1);
    let text = std::fs::read_to_string(&outcome.library).unwrap();
    assert!(text.contains("cell (\"sky130_fd_sc_hd__inv_1\")"));
    assert!(!text.contains("cell (\"sky130_fd_sc_hd__inv_2\")"));
    assert!(text.contains("Left out: sky130_fd_sc_hd__inv_2"));
    let report = std::fs::read_to_string(&outcome.report).unwrap();
    assert!(report.contains("sky130_fd_sc_hd__inv_2: "));

    // the run exits 3 from the command line, and the signoff cell list is untouched
    let status = std::process::Command::new(env!("CARGO_BIN_EXE_invarro"))
        .current_dir(root())
        .args(["characterise", "--jobs", "2", "--cache"])
        .arg(&cache)
        .arg(dir.join("full.toml"))
        .status()
        .unwrap();
    assert_eq!(status.code(), Some(3));
    assert_eq!(sha(&signoff_list), signoff_before);
}

/// A kit whose combined models are a copy we may edit, everything else linked to the real one.
fn editable_kit(dir: &Path) -> PathBuf {
    let real = std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| "/opt/pdk".into());
    let kit = dir.join("pdk");
    std::fs::create_dir_all(kit.join("sky130A/libs.tech")).unwrap();

    // signoff extract reads the layouts, Magic's technology and other kits through the same root
    let link_all_but = |from: &Path, to: &Path, kept: &str| {
        for entry in std::fs::read_dir(from).unwrap() {
            let entry = entry.unwrap().path();
            let name = entry.file_name().unwrap();
            if name != kept {
                std::os::unix::fs::symlink(&entry, to.join(name)).unwrap();
            }
        }
    };
    link_all_but(&real, &kit, "sky130A");
    link_all_but(&real.join("sky130A"), &kit.join("sky130A"), "libs.tech");
    link_all_but(&real.join("sky130A/libs.tech"), &kit.join("sky130A/libs.tech"), "combined");
    let status = std::process::Command::new("cp")
        .arg("-r")
        .arg(real.join("sky130A/libs.tech/combined"))
        .arg(kit.join("sky130A/libs.tech/combined"))
        .status()
        .unwrap();
    assert!(status.success());
    kit
}

#[test]
fn edited_model_file_simulates_again() {
    let _serial = SERIAL.lock().unwrap_or_else(|e| e.into_inner());
    let dir = scratch("edited_model");
    let cache = dir.join("cache");
    let list = root().join("tests/cases/inv_1.toml");
    let mut options = options(&list, &cache);
    options.pdk_root = editable_kit(&dir);

    let first = run(&options).unwrap();
    assert!(first.simulated_jobs > 0);
    let first_text = std::fs::read_to_string(&first.library).unwrap();
    let again = run(&options).unwrap();
    assert_eq!(again.simulated_jobs, 0);

    // the written capacitance of A against the input current of a slow ramp
    let library = invarro::kit::liberty::parse(&first_text, "first").unwrap();
    let cell = library.subgroup("cell", "sky130_fd_sc_hd__inv_1").unwrap();
    let written = cell.subgroup("pin", "A").unwrap().number("capacitance").unwrap();
    let by_current = capacitance_by_current(&options.pdk_root);
    let ratio = written / by_current;
    println!("inv_1 A: {written:.6} pF written, {by_current:.6} pF from i / (dV/dt)");
    assert!((0.8..1.25).contains(&ratio), "ratio {ratio}");

    // the same path and deck text, one threshold parameter of nfet_01v8 moved by 10 mV
    let parameters = options.pdk_root.join("sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice");
    let text = std::fs::read_to_string(&parameters).unwrap();
    let line = ".param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.0+corner_factor*0.0}";
    assert!(text.contains(line));
    std::fs::write(&parameters, text.replace(line, ".param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.01+corner_factor*0.0}")).unwrap();
    let edited = run(&options).unwrap();
    assert_eq!(edited.cached_jobs, 0, "{edited:?}");
    assert_ne!(std::fs::read_to_string(&edited.library).unwrap(), first_text);
}

#[test]
fn signoff_missing_from_the_path_writes_nothing() {
    let _serial = SERIAL.lock().unwrap_or_else(|e| e.into_inner());
    let dir = scratch("no_signoff");
    let list = variant_of("inv_1.toml", &dir, "inv_1.toml", &[]);
    let empty = dir.join("empty");
    std::fs::create_dir_all(&empty).unwrap();

    let output = std::process::Command::new(env!("CARGO_BIN_EXE_invarro"))
        .current_dir(root())
        .env("PATH", &empty)
        .args(["characterise", "--jobs", "1", "--cache"])
        .arg(dir.join("cache"))
        .arg(&list)
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    assert!(stderr.contains("signoff is not on the path"), "{stderr}");
    assert!(!dir.join("out/invarro_test_inv_1.lib").exists());
    assert!(!dir.join("cache").exists() || std::fs::read_dir(dir.join("cache")).unwrap().next().is_none());
}

#[test]
fn changed_capacitor_simulates_again() {
    let _serial = SERIAL.lock().unwrap_or_else(|e| e.into_inner());
    let dir = scratch("changed_capacitor");
    let cache = dir.join("cache");

    // extracted by signoff within the run
    let extracted = run(&options(&variant_of("inv_1.toml", &dir, "extracted.toml", &[]), &cache)).unwrap();
    assert!(extracted.simulated_jobs > 0);
    let extracted_text = std::fs::read_to_string(&extracted.library).unwrap();
    assert!(extracted_text.contains("netlists extracted from the kit's layouts"));

    // the same netlist copied to a folder of our own comes from the cache, whatever its path
    let own = dir.join("own");
    std::fs::create_dir_all(&own).unwrap();
    let netlist = own.join("sky130_fd_sc_hd__inv_1.spice");
    std::fs::copy(dir.join("out/extracted/sky130_fd_sc_hd__inv_1.spice"), &netlist).unwrap();
    let pattern = format!("{}/{{cell}}.spice", own.display());
    let config = dir.join("signoff.toml");
    std::fs::write(&config, format!("include = \"signoff/sample.limits.toml\"\n[library]\ncells = [\"sky130_fd_sc_hd__inv_1\"]\nnetlist = \"{pattern}\"\n")).unwrap();
    let list = variant_of(
        "inv_1.toml",
        &dir,
        "own.toml",
        &[("netlist = \"extracted\"", &format!("netlist = \"{pattern}\"")), ("signoff/sample.toml", &config.display().to_string())],
    );
    let copied = run(&options(&list, &cache)).unwrap();
    assert_eq!(copied.simulated_jobs, 0, "{copied:?}");

    // one wiring capacitor doubled
    let text = std::fs::read_to_string(&netlist).unwrap();
    let line = text.lines().find(|l| l.starts_with("Cw") && l.split_whitespace().nth(1) == Some("A") && l.split_whitespace().nth(2) == Some("Y")).unwrap();
    let farads: f64 = line.split_whitespace().nth(3).unwrap().parse().unwrap();
    let doubled = format!("{} A Y {:e}", line.split_whitespace().next().unwrap(), 2.0 * farads);
    std::fs::write(&netlist, text.replace(line, &doubled)).unwrap();
    let changed = run(&options(&list, &cache)).unwrap();
    assert_eq!(changed.cached_jobs, 0, "{changed:?}");
    assert!(changed.simulated_jobs > 0);
}

#[test]
fn plain_list_pairs_with_a_plain_configuration() {
    let _serial = SERIAL.lock().unwrap_or_else(|e| e.into_inner());
    let dir = scratch("plain");
    let cache = dir.join("cache");

    // the plain list and its configuration, which names no parasitics and includes no file
    let config = root().join("tests/cases/signoff/sample_plain.toml");
    let table: toml::Table = toml::from_str(&std::fs::read_to_string(&config).unwrap()).unwrap();
    assert!(table.get("include").is_none() && table["library"].get("parasitics").is_none(), "{table}");
    let plain = run(&options(&variant_of("inv_1_plain.toml", &dir, "plain.toml", &[]), &cache)).unwrap();
    assert!(plain.left_out.is_empty(), "{:?}", plain.left_out);
    let report = std::fs::read_to_string(&plain.report).unwrap();
    assert!(report.starts_with("netlist: the kit's plain netlists, judged by tests/cases/signoff/sample_plain.toml against reference_plain_pct"), "{report}");
    assert!(std::fs::read_to_string(&plain.library).unwrap().contains("ngspice runs on the kit's plain netlists"));
    assert!(!dir.join("out/extracted").exists());

    // a configuration that simulates the other netlist is refused before anything runs; the
    // sample's own sets no parasitics, and the locked limits that it includes set "c"
    let own: toml::Table = toml::from_str(&std::fs::read_to_string(root().join("signoff/sample.toml")).unwrap()).unwrap();
    assert!(own["library"].get("parasitics").is_none() && own["include"].as_str() == Some("signoff/sample.limits.toml"), "{own}");
    let limits: toml::Table = toml::from_str(&std::fs::read_to_string(root().join("signoff/sample.limits.toml")).unwrap()).unwrap();
    assert_eq!(limits["library"]["parasitics"].as_str(), Some("c"));
    std::fs::remove_dir_all(dir.join("out")).unwrap();
    let crossed = variant_of("inv_1_plain.toml", &dir, "crossed.toml", &[("tests/cases/signoff/sample_plain.toml", "signoff/sample.toml")]);
    let error = format!("{:#}", run(&options(&crossed, &cache)).unwrap_err());
    assert!(error.contains("the kit's plain netlists but signoff/sample.toml simulates netlists extracted"), "{error}");
    let crossed = variant_of("inv_1.toml", &dir, "crossed.toml", &[("signoff/sample.toml", "tests/cases/signoff/sample_plain.toml")]);
    let error = format!("{:#}", run(&options(&crossed, &cache)).unwrap_err());
    assert!(error.contains("simulates the kit's plain netlists for sky130_fd_sc_hd__inv_1"), "{error}");
    assert!(!dir.join("out").exists());

    // signoff accepts the configuration as written
    let status = std::process::Command::new("signoff").current_dir(root()).arg("validate").arg(&config).status().unwrap();
    assert!(status.success());
}

/// inv_1's input capacitance from the current of a slow ramp into A, `i / (dV/dt)` averaged over
/// the middle of the ramp, as a second computation beside the library's charge over swing.
fn capacitance_by_current(pdk_root: &Path) -> f64 {
    use invarro::kit::models::ModelSection;
    use invarro::kit::netlist::subckt;
    use invarro::ngspice::session::Session;

    let models = ModelSection::read(&pdk_root.join("sky130A/libs.tech/combined/sky130.lib.spice"), "tt").unwrap();
    let netlist = std::fs::read_to_string(pdk_root.join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")).unwrap();
    let inverter = subckt(&netlist, "kit", "sky130_fd_sc_hd__inv_1").unwrap();
    let deck = format!(
        "* inv_1 input current\n{}{}v_vpwr vpwr 0 1.8\nv_a a 0 pwl(0 0 0.2n 0 2.2n 1.8)\nxdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1\nv_vgnd vgnd 0 0\nc_y y 0 0.5f\n.save a v_a#branch\n.end\n",
        models.text(),
        inverter.text
    );
    let mut session = Session::new().unwrap();
    session.load(&deck).unwrap();
    session.command("tran 1p 2.4n 0 5p").unwrap();
    let time = session.vector("time").unwrap();
    let current = session.vector("v_a#branch").unwrap();
    let slope = 1.8 / 2e-9;

    // rising ramp from 0.2 to 2.2 ns; its middle 0.6 to 1.8 ns, where the gate sees 20 to 80 percent
    let window: Vec<f64> = time.iter().zip(&current).filter(|(t, _)| **t > 0.6e-9 && **t < 1.8e-9).map(|(_, i)| -i / slope).collect();
    assert!(window.len() > 20);
    window.iter().sum::<f64>() / window.len() as f64 * 1e12
}

/// Names of the entries of a folder, sorted.
fn entries(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(folder).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().to_string()).collect();
    names.sort();
    names
}

/// Run folders of this process left in build/run.
fn run_folders_left() -> Vec<String> {
    let prefix = format!("run-{}-", std::process::id());
    let runs = root().join("build/run");
    if !runs.exists() {
        return Vec::new();
    }
    entries(&runs).into_iter().filter(|name| name.starts_with(&prefix)).collect()
}

#[test]
fn runs_of_one_list_started_together() {
    const TOGETHER: usize = 2;
    const REPORT_PREPARES: usize = 3;
    let _serial = SERIAL.lock().unwrap_or_else(|e| e.into_inner());
    let dir = scratch("together");
    let cache = dir.join("cache");
    let list = variant_of("inv_1.toml", &dir, "inv_1.toml", &[]);
    let out = dir.join("out");

    // one run alone fills the cache and gives the library every later run must write
    let alone = run(&options(&list, &cache)).unwrap();
    let expected = alone.library_digest.clone();
    assert!(alone.left_out.is_empty(), "{:?}", alone.left_out);

    // runs of the same list, and kit report preparations into their own folder, all at once
    let barrier = std::sync::Barrier::new(TOGETHER + 1);
    let report_out = dir.join("kit_report");
    let (outcomes, prepared) = std::thread::scope(|scope| {
        let runs: Vec<_> = (0..TOGETHER)
            .map(|_| {
                scope.spawn(|| {
                    barrier.wait();
                    run(&options(&list, &cache))
                })
            })
            .collect();
        let report = scope.spawn(|| {
            let mut report_options = options(&list, &cache);
            report_options.out = Some(report_out.clone());
            barrier.wait();
            (0..REPORT_PREPARES).map(|_| invarro::characterise::prepare(&report_options).map(|_| ())).collect::<Vec<_>>()
        });
        let outcomes: Vec<_> = runs.into_iter().map(|handle| handle.join().unwrap()).collect();
        (outcomes, report.join().unwrap())
    });
    for outcome in outcomes {
        let outcome = outcome.unwrap();
        assert_eq!(outcome.library_digest, expected);
        assert_eq!(outcome.simulated_jobs, 0, "{outcome:?}");
    }
    assert_eq!(prepared.len(), REPORT_PREPARES);
    for result in prepared {
        result.unwrap();
    }

    // one whole library and one set of netlists in each folder, and no run's scratch left
    let written = std::fs::read_to_string(&alone.library).unwrap();
    let digest: String = sha2::Sha256::digest(written.as_bytes()).iter().map(|byte| format!("{byte:02x}")).collect();
    assert_eq!(digest, expected);
    assert_eq!(entries(&out), ["extract", "extracted", "invarro_test_inv_1.lib", "invarro_test_inv_1.report.txt"]);
    assert_eq!(entries(&out.join("extracted")), ["sky130_fd_sc_hd__inv_1.spice"]);
    assert!(entries(&out.join("extract")).is_empty());
    assert_eq!(entries(&report_out), ["extract", "extracted"]);
    assert_eq!(std::fs::read(out.join("extracted/sky130_fd_sc_hd__inv_1.spice")).unwrap(), std::fs::read(report_out.join("extracted/sky130_fd_sc_hd__inv_1.spice")).unwrap());
    assert!(run_folders_left().is_empty(), "{:?}", run_folders_left());
}

// The first pass of inv_1's samples fits the budget, and at the nominal step some of its fast points
// miss the floor, so the first move of the step needs transients from a reserve of none. The cache is
// CI's, whose sample run takes the same first fifty samples of inv_1.
#[test]
fn refinement_past_its_reserve_stops_before_simulating() {
    let _serial = SERIAL.lock().unwrap_or_else(|e| e.into_inner());
    let dir = scratch("reserve");
    let samples = "cells = [\"sky130_fd_sc_hd__inv_1\"]\nrefine_reserve = 0\n\n[samples]\ncharacterisation = 50\nfresh_check = 50\nring = 0\npath = 0\n";
    let list = variant_of("inv_1.toml", &dir, "reserve.toml", &[("budget = 1000", "budget = 20000"), ("cells = [\"sky130_fd_sc_hd__inv_1\"]\n", samples)]);
    let error = format!("{:#}", run(&options(&list, &root().join("build/cache"))).unwrap_err());
    assert!(error.contains("move 1 of the step refinement") && error.contains("points of sky130_fd_sc_hd__inv_1"), "{error}");
    assert!(error.contains("after 0 of the refinement reserve of 0"), "{error}");
    assert!(!dir.join("out/invarro_test_inv_1.lib").exists());
    assert!(!dir.join("out/invarro_test_inv_1.report.txt").exists());
}
