use std::env;
use std::fs;
use std::path::Path;
use std::time::Instant;

use invarro::ngspice::{Session, resident_bytes};

const LOADS: usize = 200;
const REFERENCE_LOAD: usize = 10;

fn inverter_deck() -> String {
    let pdk_root = env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let models =
        Path::new(&pdk_root).join("sky130A/libs.tech/combined/continuous/models_fet.spice");
    assert!(
        models.exists(),
        "{} is missing; set PDK_ROOT",
        models.display()
    );

    let template = fs::read_to_string(concat!(
        env!("CARGO_MANIFEST_DIR"),
        "/tests/cases/ngspice/inv_1_tt.sp"
    ))
    .expect("inverter deck");
    assert!(template.contains("@PDK_ROOT@"));
    template.replace("@PDK_ROOT@", &pdk_root)
}

#[test]
fn repeated_loads_do_not_grow_resident_memory() {
    let deck = inverter_deck();
    let mut session = Session::new().expect("ngspice starts");

    let start = Instant::now();
    let mut loading = 0.0;
    let mut reference = 0;
    for load in 1..=LOADS {
        let before = Instant::now();
        session
            .load(&deck)
            .unwrap_or_else(|error| panic!("load {load}: {error:#}"));
        loading += before.elapsed().as_secs_f64();

        session
            .command("tran 1p 200p 0 1p")
            .unwrap_or_else(|error| panic!("tran {load}: {error:#}"));
        let output = session.vector("y").expect("v(y)");
        let last = *output.last().expect("v(y) has points");
        assert!(last < 0.1, "load {load}: inverter output ends at {last} V");
        session.destroy_plots().unwrap();
        session.remove_circuit().unwrap();

        if load == REFERENCE_LOAD {
            reference = resident_bytes().unwrap();
        }
    }
    let elapsed = start.elapsed().as_secs_f64();
    let last = resident_bytes().unwrap();

    // Report
    let mib = |bytes: u64| bytes as f64 / (1024.0 * 1024.0);
    let growth = last as f64 / reference as f64 - 1.0;
    println!(
        "resident after load {REFERENCE_LOAD}: {:.1} MiB ({reference} bytes)",
        mib(reference)
    );
    println!(
        "resident after load {LOADS}: {:.1} MiB ({last} bytes), growth {:+.2}%",
        mib(last),
        growth * 100.0
    );
    println!(
        "{:.3} s per iteration, {:.3} s of it loading; ngspice analysis time {:.3} s in all",
        elapsed / LOADS as f64,
        loading / LOADS as f64,
        session.analysis_seconds().unwrap()
    );
    assert!(
        growth.abs() <= 0.10,
        "resident size moved by {:.1}%",
        growth * 100.0
    );
}
