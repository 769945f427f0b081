use invarro::ngspice::Session;

fn expect_error(result: anyhow::Result<()>, fragment: &str) -> String {
    let message = format!("{:#}", result.expect_err("call should fail"));
    assert!(
        message.contains(fragment),
        "error lacks `{fragment}`:\n{message}"
    );
    message
}

// ngspice state is global, so the steps run in order inside one test
#[test]
fn bad_input_is_an_error_and_the_session_goes_on() {
    let mut session = Session::new().expect("ngspice starts");

    // Element line with a missing node
    let result = session.load("missing node\nv1 in 0 1\nr1 in 1k\nc1 in 0 1p\n.end");
    let message = expect_error(result, "is not a valid resistor instance line");
    println!("{message}\n");
    session.remove_circuit().unwrap();

    // Device with an unknown model
    let result = session.load("unknown model\nv1 in 0 1\nq1 in out\nr1 out 0 1k\n.end");
    let message = expect_error(result, "could not find a valid modelname");
    println!("{message}\n");
    session.remove_circuit().unwrap();

    // Unknown subcircuit
    let result = session.load("unknown subckt\nv1 a 0 1\nx1 a b nokit_cell\nr1 b 0 1k\n.end");
    let message = expect_error(result, "unknown subckt");
    println!("{message}\n");
    session.remove_circuit().unwrap();

    // Deck without .end
    let result = session.load("no end\nv1 a 0 1\nr1 a 0 1k");
    expect_error(result, ".end");

    // A source that contradicts itself after 1 ns stops tran
    session
        .load("no solution\nv1 a 0 1\nr1 a 0 1k\nb1 b 0 v = time > 1n ? (v(b) > 0.5 ? 0 : 1) : 0\nr2 b 0 1k\n.end")
        .expect("deck loads");
    let message = expect_error(session.command("tran 1p 5n"), "Timestep too small");
    println!("{message}\n");
    session.destroy_plots().unwrap();
    session.remove_circuit().unwrap();

    // Commands
    expect_error(
        session.command("nokit_command"),
        "no such command available",
    );
    expect_error(
        session.command("tran 1n 10n"),
        "there aren't any circuits loaded",
    );
    expect_error(session.command("bg_run"), "background");

    // Missing vector
    session
        .load("divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.end")
        .expect("divider loads");
    session.command("op").expect("op runs");
    let missing = session.vector("nokit_node").expect_err("missing vector");
    assert!(format!("{missing}").contains("nokit_node"), "{missing}");

    // The session is still good
    assert!(session.is_usable());
    let middle = session.vector("b").expect("node b");
    assert!((middle[0] - 1.0).abs() < 1e-9, "v(b) = {}", middle[0]);
    session.destroy_plots().unwrap();
    session.remove_circuit().unwrap();
}
