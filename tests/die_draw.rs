use std::path::PathBuf;
use std::time::Instant;

use invarro::variation::global::DieDraw;
use invarro::ngspice::Session;
use invarro::scratch::ScratchFolder;

fn correlation(x: &[f64], y: &[f64]) -> f64 {
    let n = x.len() as f64;
    let (mx, my) = (x.iter().sum::<f64>() / n, y.iter().sum::<f64>() / n);
    let covariance: f64 = x.iter().zip(y).map(|(a, b)| (a - mx) * (b - my)).sum();
    let (sx, sy): (f64, f64) = (x.iter().map(|a| (a - mx).powi(2)).sum(), y.iter().map(|b| (b - my).powi(2)).sum());
    covariance / (sx * sy).sqrt()
}

// ngspice state is global, so every sample runs in this one test
#[test]
fn two_devices_share_one_die_draw() {
    let start = Instant::now();
    let pdk = std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| "/opt/pdk".into());
    let library = pdk.join("sky130A/libs.tech/combined/sky130.lib.spice");
    let draw = DieDraw::read(&library).unwrap();
    let folder = ScratchFolder::temporary("die-draw").unwrap();
    let entries = || std::fs::read_dir(&folder).unwrap().count();
    let mut session = Session::new().unwrap();

    // two identical devices at Vgs = Vds = 0.9 V, each with its own drain source
    let mut first = Vec::new();
    let mut second = Vec::new();
    let mut polycd = Vec::new();
    for seed in 1..=20u64 {
        let sample = draw.sample(seed, &folder, false, false).unwrap();
        let deck = format!(
            "* two nfet_01v8 under one die draw\n{}\
             vg g 0 0.9\n\
             vd1 d1 0 0.9\n\
             vd2 d2 0 0.9\n\
             vpolycd polycd 0 {{sw_polycd}}\n\
             xm1 d1 g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\
             xm2 d2 g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\
             .end\n",
            sample.models
        );
        session.load(&deck).unwrap();
        session.command("op").unwrap();
        session.command("let polycd_read = @vpolycd[dc]").unwrap();
        first.push(-session.vector("vd1#branch").unwrap()[0]);
        second.push(-session.vector("vd2#branch").unwrap()[0]);
        let read = session.vector("polycd_read").unwrap()[0];
        session.destroy_plots().unwrap();
        session.remove_circuit().unwrap();

        // ngspice reads the copy's literal, not a draw of its own
        let drawn = sample.values.iter().find(|(name, _)| name == "sw_polycd").unwrap().1;
        assert!((read - drawn).abs() <= 1e-12 * drawn.abs(), "seed {seed}: ngspice read sw_polycd {read:e}, drawn {drawn:e}");
        polycd.push(drawn);

        // the seed's copies stay for the next run that draws it
        let copies = sample.folder().to_path_buf();
        drop(sample);
        assert_eq!(entries(), seed as usize);
        assert_eq!(std::fs::read_dir(&copies).unwrap().count(), 4);
    }

    let n = first.len() as f64;
    let mean = first.iter().sum::<f64>() / n;
    let deviation = (first.iter().map(|i| (i - mean).powi(2)).sum::<f64>() / (n - 1.0)).sqrt();
    let apart = first.iter().zip(&second).map(|(a, b)| (a - b).abs()).fold(0.0f64, f64::max);
    let together = correlation(&first, &second);
    println!(
        "20 samples: drain current {:.3} uA mean, {:.3} uA deviation ({:.2} percent), largest difference of the two devices {apart:.3e} A",
        mean * 1e6,
        deviation * 1e6,
        100.0 * deviation / mean
    );
    println!("correlation of the two devices {together:.6}, of the current with sw_polycd {:.4}", correlation(&first, &polycd));

    assert!(together > 0.95, "{together}");

    // every sample draws a current of its own
    let mut sorted = first.clone();
    sorted.sort_by(f64::total_cmp);
    sorted.dedup();
    assert_eq!(sorted.len(), first.len(), "{first:?}");
    assert!(deviation > apart, "{deviation} against {apart}");

    // with mismatch the two devices part, and special_nfet_01v8 loads at the cells' W of 0.36 um, where its bins start
    let sample = draw.sample(21, &folder, true, true).unwrap();
    let deck = format!(
        "* two nfet_01v8 and a special_nfet_01v8 with mismatch\n{}\
         vg g 0 0.9\n\
         vd1 d1 0 0.9\n\
         vd2 d2 0 0.9\n\
         vd3 d3 0 0.9\n\
         xm1 d1 g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\
         xm2 d2 g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\
         xm3 d3 g 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15\n\
         .end\n",
        sample.models
    );
    session.command("setseed 21").unwrap();
    session.load(&deck).unwrap();
    session.command("op").unwrap();
    let currents: Vec<f64> = ["vd1#branch", "vd2#branch", "vd3#branch"].iter().map(|name| -session.vector(name).unwrap()[0]).collect();
    session.destroy_plots().unwrap();
    session.remove_circuit().unwrap();
    println!("with mismatch: {:.3} and {:.3} uA, special_nfet_01v8 {:.3} uA", currents[0] * 1e6, currents[1] * 1e6, currents[2] * 1e6);
    assert_ne!(currents[0], currents[1]);
    assert!(currents[2] > 0.0, "{currents:?}");
    println!("run time {:.1} s", start.elapsed().as_secs_f64());
}
