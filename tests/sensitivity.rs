mod common;

use invarro::characterise::sample::MISMATCH_SECTION;
use invarro::liberty::model::TableKind;
use invarro::ngspice::session::Session;
use invarro::variation::draws::Parameters;
use invarro::variation::sensitivity::{DELAYS, LOAD, SLEW, measure, sample_point};

#[test]
fn threshold_shifts_reach_the_devices_and_slow_the_right_edges() {
    let prepared = common::prepared("sensitivity");
    let mut session = Session::new().expect("ngspice starts");
    let point = sample_point(&mut session, &prepared, None).unwrap();
    assert_eq!((point.slew, point.load), (SLEW, LOAD));
    let found = measure(&mut session, &prepared, &point).unwrap();
    print!("{}", found.table().unwrap());
    println!("{:.3} s of analysis", found.analysis_seconds);

    let models: Vec<&str> = found.devices.iter().map(|d| d.transistor.model.as_str()).collect();
    assert_eq!(models, ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]);
    let (nfet, pfet) = (&found.devices[0], &found.devices[1]);

    // the shift reads back from the device, up and down by one spread
    for device in &found.devices {
        let [up, down] = device.shifted;
        assert!((up - device.delvto - device.spread).abs() < 1e-9, "{device:?}");
        assert!((device.delvto - down - device.spread).abs() < 1e-9, "{device:?}");
    }

    // nfet_01v8 carries its geometry factor, about 3.0 at inv_1's size (finding 15)
    let parameters = Parameters::read(&prepared.paths.models, MISMATCH_SECTION).unwrap();
    let plain = parameters.value("sw_mm_vth0_sky130_fd_pr__nfet_01v8").unwrap() / (nfet.transistor.width * nfet.transistor.length).sqrt();
    let factor = nfet.spread / plain;
    assert!((2.9..3.1).contains(&factor), "geometry factor {factor}");

    // A higher nfet threshold slows the falling output. pfet delvto adds to a negative vth0, so a
    // lower delvto is a larger threshold magnitude, which slows the rising output.
    assert!(nfet.slope(TableKind::CellFall).unwrap().full > 0.0);
    assert!(pfet.slope(TableKind::CellRise).unwrap().full < 0.0);

    // each edge is set by its own transistor
    assert!(nfet.slope(TableKind::CellFall).unwrap().full.abs() > 20.0 * pfet.slope(TableKind::CellFall).unwrap().full.abs());
    assert!(pfet.slope(TableKind::CellRise).unwrap().full.abs() > 20.0 * nfet.slope(TableKind::CellRise).unwrap().full.abs());

    found.check_shifts(&DELAYS).unwrap();
}

#[test]
fn the_command_fails_without_a_library() {
    let list = common::moved_list("sample.toml", "build/test/sensitivity_command");
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_invarro"))
        .args(["sensitivity", list.to_str().unwrap(), "--jobs", "1"])
        .current_dir(common::root())
        .output()
        .expect("invarro runs");
    let text = String::from_utf8_lossy(&output.stdout);
    println!("{text}");
    assert!(!output.status.success());
    let verdict = text.lines().last().unwrap_or_default();
    assert!(verdict.starts_with("sensitivity: FAIL "), "{verdict}");
    assert!(verdict.contains("cannot read the library"), "{verdict}");
    assert!(text.lines().any(|line| line.starts_with("cell_fall | ")), "{text}");
}
