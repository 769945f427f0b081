use std::path::PathBuf;

use invarro::kit::header::read_kit_liberty;
use invarro::measure::{Edge, Thresholds};

fn kit_liberty() -> PathBuf {
    let root = std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| "/opt/pdk".into());
    root.join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
}

#[test]
fn thresholds_come_from_the_header() {
    let (header, _) = read_kit_liberty(&kit_liberty(), &[]).unwrap();
    let thresholds = Thresholds::from_header(&header);
    assert_eq!((thresholds.input_rise, thresholds.input_fall), (50.0, 50.0));
    assert_eq!((thresholds.output_rise, thresholds.output_fall), (50.0, 50.0));
    assert_eq!((thresholds.slew_lower_rise, thresholds.slew_upper_fall), (20.0, 80.0));
    assert_eq!(thresholds.slew_derate, 1.0);

    // a header with other figures moves the measurement
    let mut other = header.clone();
    other.slew_derate_from_library = 0.5;
    other.slew_lower_threshold_pct_rise = 10.0;
    other.slew_upper_threshold_pct_rise = 90.0;
    let moved = Thresholds::from_header(&other);
    assert!((moved.ramp_time(0.8e-9, Edge::Rise) - 0.5e-9).abs() < 1e-18);
}

#[test]
fn our_ramp_is_the_kit_driver_waveform() {
    let (header, _) = read_kit_liberty(&kit_liberty(), &[]).unwrap();
    let thresholds = Thresholds::from_header(&header);
    let waveform = &header.driver_waveform;
    assert_eq!(waveform.index_2, vec![0.0, 0.5, 1.0]);
    for (slew, times) in waveform.index_1.iter().zip(&waveform.values) {
        // a straight ramp: its full time and its midpoint
        let full = thresholds.ramp_time(*slew, Edge::Rise);
        assert!((times[2] - full).abs() < 1e-6 * full.max(1e-3), "slew {slew}: kit {} ours {full}", times[2]);
        assert!((times[1] - 0.5 * full).abs() < 1e-6 * full.max(1e-3));
    }
}
