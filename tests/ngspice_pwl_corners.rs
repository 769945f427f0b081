use invarro::measure::{Edge, Wave};
use invarro::ngspice::Session;

const DECK: &str = "pwl corners
v_a a 0 pwl(0 0 0.1n 0 0.2n 1.8)
r_a a y 1k
c_y y 0 5f
.save a y
.end";

// The input crossing of a delay is read with a line between solver points, which is exact only
// if every corner of the PWL source is a solver point. The corners here lie off the 10 ps grid,
// two ramps are shorter than a step, and each stimulus arrives by alter as the worker sends it.
#[test]
fn solver_points_land_on_the_corners_of_an_altered_pwl() {
    let mut session = Session::new().expect("ngspice starts");
    session.load(DECK).expect("deck loads");
    for (start, ramp) in [(0.1e-9, 10e-12 / 0.6), (0.123456e-9, 10e-12 / 0.6), (0.3333e-9, 4e-12), (0.2e-9, 1.5e-9 / 0.6)] {
        // the corners as the alter's text gives them
        let corners: Vec<(f64, f64)> = [(0.0, 0.0), (start, 0.0), (start + ramp, 1.8), (start + ramp + 1e-9, 1.8), (start + 2.0 * ramp + 1e-9, 0.0)]
            .iter()
            .map(|(t, v)| (format!("{t:.6e}").parse().unwrap(), *v))
            .collect();
        let pwl: Vec<String> = corners.iter().map(|(t, v)| format!("{t:.6e} {v}")).collect();
        session.command(&format!("alter @v_a[pwl] = [ {} ]", pwl.join(" "))).expect("alter");
        session.command("tran 1e-11 8e-9 0 1e-11").expect("tran runs");
        let time = session.vector("time").unwrap();
        let input = session.vector("a").unwrap();

        for &(corner, _) in &corners[1..] {
            let nearest = time.iter().map(|t| (t - corner).abs()).fold(f64::INFINITY, f64::min);
            assert!(nearest < 1e-24, "no solver point within {nearest:e} s of the corner at {corner:e} s");
        }

        let wave = Wave::new(&time, &input).unwrap();
        let (start, end) = (corners[1].0, corners[2].0);
        for fraction in [0.2, 0.5, 0.8] {
            let exact = start + fraction * (end - start);
            let line = wave.line_crossing(1.8 * fraction, Edge::Rise, 0.0).unwrap().time;
            assert!((line - exact).abs() < 1e-18, "ramp from {start:e} s, {fraction}: {:e} s off", line - exact);
        }
        session.destroy_plots().unwrap();
    }
    session.remove_circuit().unwrap();
}
