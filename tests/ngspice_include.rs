use std::env;
use std::fs;

use invarro::ngspice::Session;

#[test]
fn nested_includes_reach_ngspice() {
    let folder = env::temp_dir().join(format!("invarro-include-test-{}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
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

    fs::remove_dir_all(&folder).unwrap();
}
