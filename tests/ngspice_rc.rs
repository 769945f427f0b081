use invarro::ngspice::Session;

const DECK: &str = "rc step
v1 in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.end";

fn rising_crossing(time: &[f64], values: &[f64], level: f64) -> f64 {
    time.windows(2)
        .zip(values.windows(2))
        .find(|(_, v)| v[0] < level && v[1] >= level)
        .map(|(t, v)| t[0] + (level - v[0]) * (t[1] - t[0]) / (v[1] - v[0]))
        .unwrap_or_else(|| panic!("no crossing of {level}"))
}

fn delay(session: &Session) -> f64 {
    let time = session.vector("time").expect("time");
    let input = session.vector("v(in)").expect("v(in)");
    let output = session.vector("v(out)").expect("v(out)");
    assert_eq!(time.len(), output.len());
    assert_eq!(
        session.data_points(),
        time.len() as u64,
        "SendData missed points"
    );
    rising_crossing(&time, &output, 0.5) - rising_crossing(&time, &input, 0.5)
}

#[test]
fn rc_delay_matches_hand_calculation_and_follows_alter() {
    let mut session = Session::new().expect("ngspice starts");
    session.load(DECK).expect("rc deck loads");

    // 1 ps maximum step keeps the crossing error far below the tolerance
    session.command("tran 1p 5n 0 1p").expect("tran runs");
    let expected = 2f64.ln() * 1e3 * 1e-12;
    let first = delay(&session);
    println!(
        "delay {:.4} ps, ln2 RC {:.4} ps",
        first * 1e12,
        expected * 1e12
    );
    assert!(
        (first / expected - 1.0).abs() < 0.005,
        "delay {first} vs {expected}"
    );

    // Alter
    session.command("alter c1 2p").expect("alter");
    session
        .command("tran 1p 5n 0 1p")
        .expect("tran after alter");
    let second = delay(&session);
    println!(
        "after alter {:.4} ps, ratio {:.5}",
        second * 1e12,
        second / first
    );
    assert!(
        (second / (2.0 * expected) - 1.0).abs() < 0.005,
        "delay {second}"
    );
    assert!(
        (second / first / 2.0 - 1.0).abs() < 0.005,
        "ratio {}",
        second / first
    );

    let analysis = session.analysis_seconds().expect("analysis time");
    println!("analysis time {analysis} s");
    assert!(analysis > 0.0);

    session.destroy_plots().unwrap();
    session.remove_circuit().unwrap();
    let after = session
        .analysis_seconds()
        .expect("analysis time after remcirc");
    assert!(
        after >= analysis,
        "analysis time shrank from {analysis} to {after}"
    );
}
