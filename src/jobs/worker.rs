use std::collections::HashMap;
use std::io::{BufRead, Write};

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use super::{Job, JobResult, Measure};
use crate::measure::{Wave, charge, delay_and_transition, span};
use crate::ngspice::session::Session;

#[derive(Debug, Serialize, Deserialize)]
#[serde(tag = "reply", rename_all = "snake_case")]
pub enum Reply {
    Hello { ngspice_version: String },
    Done { result: JobResult },
    Failed { error: String },
}

/// Runs jobs read as JSON lines on stdin and answers each with one JSON line on stdout.
pub fn serve(dir: &std::path::Path) -> Result<()> {
    std::fs::create_dir_all(dir)?;
    std::env::set_current_dir(dir).with_context(|| format!("cannot enter {}", dir.display()))?;
    let mut session = Session::new()?;
    session.echo_to_stderr(true);
    let stdout = std::io::stdout();
    let mut out = stdout.lock();
    let hello = Reply::Hello { ngspice_version: session.version()? };
    writeln!(out, "{}", serde_json::to_string(&hello)?)?;
    out.flush()?;

    for line in std::io::stdin().lock().lines() {
        let line = line?;
        if line.trim().is_empty() {
            continue;
        }
        let job: Job = serde_json::from_str(&line).context("garbled job line")?;
        let reply = match run(&mut session, &job) {
            Ok(result) => Reply::Done { result },
            Err(error) => Reply::Failed { error: format!("{error:#}") },
        };
        let failed = matches!(reply, Reply::Failed { .. });
        writeln!(out, "{}", serde_json::to_string(&reply)?)?;
        out.flush()?;

        // a failed job may leave ngspice with a half-parsed circuit, so start afresh
        if failed {
            std::process::exit(3);
        }
    }
    Ok(())
}

pub fn run(session: &mut Session, job: &Job) -> Result<JobResult> {
    let start = session.analysis_seconds()?;
    match job.seed {
        Some(seed) => session.load_sample(&job.deck, seed),
        None => session.load(&job.deck),
    }
    .with_context(|| format!("job {}: deck did not load", job.id))?;

    let mut points = Vec::with_capacity(job.points.len());
    for (index, point) in job.points.iter().enumerate() {
        let values = run_point(session, point).with_context(|| format!("job {} point {index}", job.id))?;
        points.push(values);
        session.destroy_plots()?;
    }
    let mut searches = Vec::with_capacity(job.searches.len());
    for search in &job.searches {
        searches.push(super::search::run(session, search).with_context(|| format!("job {} search {}", job.id, search.name))?);
    }
    session.remove_circuit()?;
    let analysis_seconds = session.analysis_seconds()? - start;
    Ok(JobResult { points, searches, analysis_seconds })
}

/// Drives the loaded circuit to one point and measures it.
pub fn run_point(session: &mut Session, point: &super::Point) -> Result<Vec<Vec<f64>>> {
    for command in &point.commands {
        session.command(command)?;
    }
    let tran = &point.tran;
    session.command(&format!("tran {:e} {:e} 0 {:e}", tran.step, tran.stop, tran.max_step))?;

    let time = session.vector("time")?;
    if time.last().is_none_or(|&t| t < tran.stop * (1.0 - 1e-9)) {
        bail!("transient ended before {:e} s", tran.stop);
    }
    let mut vectors: HashMap<&str, Vec<f64>> = HashMap::new();
    for measure in &point.measures {
        for name in measure.vectors() {
            if !vectors.contains_key(name) {
                vectors.insert(name, session.vector(name)?);
            }
        }
    }

    let mut values = Vec::with_capacity(point.measures.len());
    for measure in &point.measures {
        values.push(match measure {
            Measure::Edge { input, input_edge, output, output_edge, after, settle_by, thresholds } => {
                let input_wave = Wave::new(&time, &vectors[input.as_str()])?;
                let output_wave = Wave::new(&time, &vectors[output.as_str()])?;
                let edge = delay_and_transition(
                    &input_wave,
                    *input_edge,
                    &output_wave,
                    *output_edge,
                    point.vdd,
                    thresholds,
                    *after,
                    *settle_by,
                )
                .with_context(|| format!("{output} after {input} at {after:e} s"))?;
                vec![edge.delay, edge.transition]
            }
            Measure::Charge { current, from, to } => {
                let wave = Wave::new(&time, &vectors[current.as_str()])?;
                vec![charge(&wave, *from, *to)?]
            }
            Measure::Supply { current, from, to } => {
                let wave = Wave::new(&time, &vectors[current.as_str()])?;
                vec![charge(&wave, *from, *to)?, wave.at(*from)?, wave.at(*to)?]
            }
            Measure::Span { node, from, to } => {
                let wave = Wave::new(&time, &vectors[node.as_str()])?;
                let (low, high) = span(&wave, *from, *to)?;
                vec![low, high]
            }
        });
    }
    Ok(values)
}
