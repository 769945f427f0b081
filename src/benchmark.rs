use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

use anyhow::{Context, Result, bail};

use crate::characterise::{Options, prepare};
use crate::jobs::pool::Pool;

const CELL: &str = "sky130_fd_sc_hd__dfrtp_4";

/// Times dfrtp_4's timing transients on the kit's 7 by 7 grid: the worker pool at each count
/// against one `ngspice -b` process a point.
pub fn run(workers: &str, pdk_root: &Path) -> Result<()> {
    let root = std::env::current_dir()?;
    let counts: Vec<usize> = workers.split(',').map(|w| w.trim().parse()).collect::<Result<_, _>>().context("--workers takes counts such as 1,2,4")?;
    let options = Options {
        cell_list: root.join("cells/sample.toml"),
        root: root.clone(),
        pdk_root: pdk_root.to_path_buf(),
        exe: std::env::current_exe()?,
        jobs: 1,
        cache: root.join("build/benchmark/unused-cache"),
        out: Some(root.join("build/benchmark")),
    };
    let (jobs, decks) = prepare(&options)?.kit_grid_runs(CELL)?;
    let points: usize = jobs.iter().map(|j| j.points.len()).sum();
    println!("{CELL}: {points} points of the kit grid in {} jobs, no cache", jobs.len());
    println!("workers | wall s | ngspice analysis s (sum) | analysis / (wall * workers) | points/s");

    for &count in &counts {
        let pool = Pool { exe: options.exe.clone(), run_dir: root.join("build/benchmark/run"), workers: count };
        let start = Instant::now();
        let outcomes = pool.run(jobs.clone(), &mut |_| {});
        let wall = start.elapsed().as_secs_f64();
        let mut analysis = 0.0;
        for outcome in outcomes {
            match outcome {
                Ok(result) => analysis += result.analysis_seconds,
                Err(failure) => bail!("a benchmark job failed: {}", failure.message),
            }
        }
        println!("{count} | {wall:.1} | {analysis:.1} | {:.2} | {:.2}", analysis / (wall * count as f64), points as f64 / wall);
    }

    // one ngspice process a point, one at a time
    let dir = root.join("build/benchmark/batch");
    std::fs::create_dir_all(&dir)?;
    let start = Instant::now();
    for (index, deck) in decks.iter().enumerate() {
        let path: PathBuf = dir.join(format!("point{index}.sp"));
        std::fs::write(&path, deck)?;
        let output = Command::new("ngspice").arg("-b").arg(&path).current_dir(&dir).output().context("cannot run ngspice -b")?;
        if !output.status.success() {
            bail!("ngspice -b {} failed:\n{}", path.display(), String::from_utf8_lossy(&output.stderr));
        }
    }
    let wall = start.elapsed().as_secs_f64();
    println!("ngspice -b, one process a point | {wall:.1} | | | {:.2}", points as f64 / wall);
    Ok(())
}
