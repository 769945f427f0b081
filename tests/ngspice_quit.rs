use invarro::ngspice::Session;

#[test]
fn quit_is_a_controlled_exit() {
    let mut session = Session::new().expect("ngspice starts");
    session
        .load("divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.end")
        .expect("divider loads");
    session.command("op").expect("op runs");

    let message = format!("{:#}", session.command("quit").expect_err("quit must fail"));
    println!("{message}");
    assert!(message.contains("exited"), "{message}");

    assert!(!session.is_usable());
    assert!(session.vector("b").is_err());
    assert!(session.command("op").is_err());
    assert!(session.load("divider\nv1 a 0 1\nr1 a 0 1k\n.end").is_err());
    assert!(session.version().is_err());
    assert!(session.destroy_plots().is_err());
    assert!(session.remove_circuit().is_err());
}
