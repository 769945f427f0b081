use std::fs;

use invarro::ngspice::Session;
use invarro::scratch::{ScratchFolder, run_tests_alone};

#[test]
fn nested_includes_reach_ngspice() {
    let folder = ScratchFolder::temporary("include-test").unwrap();
    fs::create_dir_all(folder.join("models/inner")).unwrap();
    fs::write(
        folder.join("models/outer.spice"),
        "* outer models\n.include \"inner/values.spice\"\n.param rtop={2*rbase}\n.end\n",
    )
    .unwrap();
    fs::write(
        folder.join("models/inner/values.spice"),
        "* values\n.param rbase=1k\n",
    )
    .unwrap();
    fs::write(
        folder.join("models/broken.spice"),
        ".include \"inner/nokit.spice\"\n",
    )
    .unwrap();

    let mut session = Session::new().expect("ngspice starts");

    // Parameters from both files, and the included .end does not cut the deck short
    let deck = format!(
        "divider\n.include \"{}\"\nv1 a 0 3\nr1 a b {{rtop}}\nr2 b 0 {{rbase}}\n.end\n",
        folder.join("models/outer.spice").display()
    );
    session
        .load(&deck)
        .expect("deck with nested includes loads");
    session.command("op").expect("op runs");
    let middle = session.vector("b").expect("node b");
    assert!((middle[0] - 1.0).abs() < 1e-9, "v(b) = {}", middle[0]);
    session.destroy_plots().unwrap();
    session.remove_circuit().unwrap();

    // A nested file that is missing is reported by ngspice with its full path
    let deck = format!(
        "broken\n.include \"{}\"\nv1 a 0 1\nr1 a 0 1k\n.end\n",
        folder.join("models/broken.spice").display()
    );
    let message = format!(
        "{:#}",
        session.load(&deck).expect_err("missing nested include")
    );
    println!("{message}");
    assert!(message.contains("Could not find include file"), "{message}");
    assert!(message.contains("models/inner/nokit.spice"), "{message}");
    assert!(!session.is_usable());
}

#[test]
#[ignore = "fails on purpose with ngspice started; a_test_run_leaves_no_folder_behind runs it"]
fn fails_after_an_include() {
    let folder = ScratchFolder::temporary("include-failing").unwrap();
    fs::write(folder.join("values.spice"), ".param rbase=1k\n").unwrap();
    println!("scratch folder {}", folder.display());

    let mut session = Session::new().expect("ngspice starts");
    let deck = format!(
        "divider\n.include \"{}\"\nv1 a 0 2\nr1 a b {{rbase}}\nr2 b 0 {{rbase}}\n.end\n",
        folder.join("values.spice").display()
    );
    session.load(&deck).expect("deck loads");
    panic!("failing on purpose with a circuit loaded");
}

#[test]
fn a_test_run_leaves_no_folder_behind() {
    let temporary = ScratchFolder::temporary("child-tmp").unwrap();
    let entries = || fs::read_dir(&temporary).unwrap().count();

    let run = run_tests_alone(&["nested_includes_reach_ngspice"], false, &temporary).unwrap();
    assert_eq!((run.passed, run.failed), (1, 0), "{}", run.output);
    assert_eq!(entries(), 0, "{}", run.output);

    let run = run_tests_alone(&["fails_after_an_include"], true, &temporary).unwrap();
    assert_eq!((run.passed, run.failed), (0, 1), "{}", run.output);
    assert!(run.output.contains("failing on purpose with a circuit loaded"), "{}", run.output);
    let printed = run.output.lines().find_map(|line| line.split_once("scratch folder ").map(|(_, path)| path)).expect("the failing test names its folder");
    assert!(printed.starts_with(&temporary.display().to_string()), "{printed}");
    assert_eq!(entries(), 0, "{}", run.output);
}
