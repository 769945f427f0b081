use invarro::ngspice::Session;

#[test]
fn missing_model_file_fails_and_ends_the_session() {
    let mut session = Session::new().expect("ngspice starts");

    let result =
        session.load("models\n.include /nonexistent/nokit.spice\nv1 a 0 1\nr1 a 0 1k\n.end");
    let message = format!("{:#}", result.expect_err("missing include must fail"));
    println!("{message}");
    assert!(message.contains("Could not find include file"), "{message}");
    assert!(message.contains("/nonexistent/nokit.spice"), "{message}");

    // ngspice gave up through controlled_exit, so nothing works afterwards
    assert!(!session.is_usable());
    assert!(session.command("version").is_err());
    assert!(session.load("divider\nv1 a 0 1\nr1 a 0 1k\n.end").is_err());
    assert!(session.vector("time").is_err());
}
