use std::env;
use std::fs;

use invarro::ngspice::Session;
use invarro::scratch::ScratchFolder;

const MARKER: &str = "invarro-spiceinit-was-read";

#[test]
fn init_ignores_spiceinit_and_reports_version() {
    let folder = ScratchFolder::temporary("spiceinit-test").unwrap();
    fs::write(
        folder.join(".spiceinit"),
        format!("echo {MARKER}\nset ngbehavior=ps\n"),
    )
    .unwrap();
    env::set_current_dir(&folder).unwrap();

    let mut session = Session::new().expect("ngspice starts");
    let log = session.log_tail(1000);
    assert!(!log.contains(MARKER), "ngspice read ./.spiceinit:\n{log}");
    assert_eq!(
        env::current_dir().unwrap(),
        folder.path(),
        "working directory was not restored"
    );

    // Version
    let version = session.version().expect("version line");
    println!("version: {version}");
    assert!(version.contains("ngspice"), "{version}");
    assert!(version.contains("45"), "{version}");

    // One session per process
    let second = Session::new();
    assert!(second.is_err(), "a second session was allowed");

    // Still usable
    session
        .load("divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.end")
        .expect("divider loads");
    session.command("op").expect("op runs");
    let middle = session.vector("b").expect("node b");
    assert_eq!(middle.len(), 1);
    assert!((middle[0] - 1.0).abs() < 1e-9, "v(b) = {}", middle[0]);
}
