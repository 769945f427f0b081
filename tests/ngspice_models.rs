use std::path::PathBuf;

use invarro::kit::models::ModelSection;
use invarro::kit::netlist::subckt;
use invarro::measure::{Edge, Wave};
use invarro::ngspice::session::Session;

/// inv_1's fall delay at one point, with the models given by `models`.
fn fall_delay(session: &mut Session, models: &str, inverter: &str) -> f64 {
    let deck = format!(
        "* inv_1 delay\n{models}\n{inverter}v_vpwr vpwr 0 1.8\nv_a a 0 pwl(0 0 0.1n 0 0.2n 1.8)\nxdut a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1\nc_y y 0 5f\n.save a y\n.end\n"
    );
    session.load(&deck).unwrap();
    session.command("tran 1p 1n 0 5p").unwrap();
    let time = session.vector("time").unwrap();
    let a = session.vector("a").unwrap();
    let y = session.vector("y").unwrap();
    let input = Wave::new(&time, &a).unwrap().line_crossing(0.9, Edge::Rise, 0.0).unwrap().time;
    let output = Wave::new(&time, &y).unwrap().crossing(0.9, Edge::Fall, 0.0).unwrap().time;
    session.destroy_plots().unwrap();
    session.remove_circuit().unwrap();
    output - input
}

#[test]
fn section_lines_load_what_lib_loads() {
    let pdk = std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| "/opt/pdk".into());
    let library = pdk.join("sky130A/libs.tech/combined/sky130.lib.spice");
    let netlist = std::fs::read_to_string(pdk.join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")).unwrap();
    let inverter = subckt(&netlist, "kit", "sky130_fd_sc_hd__inv_1").unwrap().text;

    let mut session = Session::new().unwrap();
    let by_lib = fall_delay(&mut session, &format!(".lib {} tt", library.display()), &inverter);
    let by_section = fall_delay(&mut session, &ModelSection::read(&library, "tt").unwrap().text(), &inverter);
    println!("inv_1 fall delay: {by_lib:e} s with .lib, {by_section:e} s with the section's files");
    assert!(by_lib > 1e-12);
    assert!((by_lib - by_section).abs() < 1e-6 * by_lib);
}
