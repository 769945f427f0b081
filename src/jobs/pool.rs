use std::collections::VecDeque;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::sync::mpsc;
use std::sync::{Arc, Mutex};

use anyhow::{Context, Result, bail};

use super::worker::Reply;
use super::{Job, JobResult};

/// Worker processes, one simulator each, fed jobs as JSON lines.
pub struct Pool {
    pub exe: PathBuf,
    pub run_dir: PathBuf,
    pub workers: usize,
}

struct Worker {
    child: Child,
    stdin: ChildStdin,
    stdout: BufReader<ChildStdout>,
    log: PathBuf,
    version: String,
}

fn log_tail(path: &Path, lines: usize) -> String {
    let text = std::fs::read_to_string(path).unwrap_or_default();
    let all: Vec<&str> = text.lines().collect();
    all[all.len().saturating_sub(lines)..].join("\n")
}

impl Worker {
    /// Starts a worker in `dir`; the first worker of a run empties the folder's log,
    /// and a replacement appends to it.
    fn start(exe: &Path, dir: &Path, first: bool) -> Result<Worker> {
        std::fs::create_dir_all(dir).with_context(|| format!("cannot create {}", dir.display()))?;
        let log = dir.join("worker.log");
        let stderr = std::fs::OpenOptions::new().create(true).append(!first).write(true).truncate(first).open(&log)?;
        let mut child = Command::new(exe)
            .arg("worker")
            .arg("--dir")
            .arg(dir)
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(stderr)
            .spawn()
            .with_context(|| format!("cannot start worker {}", exe.display()))?;
        let stdin = child.stdin.take().expect("piped stdin");
        let stdout = BufReader::new(child.stdout.take().expect("piped stdout"));
        let mut worker = Worker { child, stdin, stdout, log, version: String::new() };
        match worker.read()? {
            Reply::Hello { ngspice_version } => worker.version = ngspice_version,
            other => bail!("worker greeted with {other:?}"),
        }
        Ok(worker)
    }

    fn read(&mut self) -> Result<Reply> {
        let mut line = String::new();
        let read = self.stdout.read_line(&mut line)?;
        if read == 0 {
            let status = self.child.wait().map(|s| s.to_string()).unwrap_or_default();
            bail!("worker ended ({status}); log tail:\n{}", log_tail(&self.log, 20));
        }
        serde_json::from_str(&line).with_context(|| format!("garbled worker reply: {line}"))
    }

    fn run(&mut self, job: &Job) -> Result<std::result::Result<JobResult, String>> {
        writeln!(self.stdin, "{}", serde_json::to_string(job)?)?;
        self.stdin.flush()?;
        match self.read()? {
            Reply::Done { result } => Ok(Ok(result)),
            Reply::Failed { error } => Ok(Err(error)),
            other => bail!("worker answered {other:?}"),
        }
    }
}

impl Drop for Worker {
    fn drop(&mut self) {
        let _ = self.child.kill();
        let _ = self.child.wait();
    }
}

/// Why a job has no result. A crash is a fault of the run; a failure is the job's own.
#[derive(Debug, Clone, PartialEq)]
pub struct Failure {
    pub crashed: bool,
    pub message: String,
}

pub type Outcome = std::result::Result<JobResult, Failure>;

impl Pool {
    /// The version string of the simulator that the workers link.
    pub fn ngspice_version(&self) -> Result<String> {
        let worker = Worker::start(&self.exe, &self.run_dir.join("worker-0"), true)?;
        Ok(worker.version.clone())
    }

    /// Runs every job and returns one outcome per job, in order. A job whose worker fails
    /// or dies gets an error with the log tail, and the worker is replaced.
    pub fn run(&self, jobs: Vec<Job>, progress: &mut dyn FnMut(usize)) -> Vec<Outcome> {
        let count = jobs.len();
        let queue: Arc<Mutex<VecDeque<(usize, Job)>>> = Arc::new(Mutex::new(jobs.into_iter().enumerate().collect()));
        let (sender, receiver) = mpsc::channel::<(usize, usize, Outcome)>();
        let mut threads = Vec::new();
        for slot in 0..self.workers.min(count).max(1) {
            let queue = Arc::clone(&queue);
            let sender = sender.clone();
            let exe = self.exe.clone();
            let dir = self.run_dir.join(format!("worker-{slot}"));
            threads.push(std::thread::spawn(move || {
                let mut worker: Option<Worker> = None;
                let mut first = true;
                loop {
                    let Some((index, job)) = queue.lock().expect("queue lock").pop_front() else { break };
                    let points = job.planned();
                    if worker.is_none() {
                        let started = Worker::start(&exe, &dir, first);
                        first = false;
                        match started {
                            Ok(started) => worker = Some(started),
                            Err(error) => {
                                let failure = Failure { crashed: true, message: format!("{error:#}") };
                                let _ = sender.send((index, points, Err(failure)));
                                continue;
                            }
                        }
                    }
                    let outcome = match worker.as_mut().expect("worker started").run(&job) {
                        Ok(Ok(result)) => Ok(result),
                        Ok(Err(message)) => {
                            worker = None;
                            Err(Failure { crashed: false, message })
                        }
                        Err(error) => {
                            worker = None;
                            Err(Failure { crashed: true, message: format!("{error:#}") })
                        }
                    };
                    let _ = sender.send((index, points, outcome));
                }
            }));
        }
        drop(sender);

        let mut outcomes: Vec<Option<Outcome>> = (0..count).map(|_| None).collect();
        for (index, points, outcome) in receiver {
            outcomes[index] = Some(outcome);
            progress(points);
        }
        for thread in threads {
            let _ = thread.join();
        }
        outcomes
            .into_iter()
            .map(|o| o.unwrap_or_else(|| Err(Failure { crashed: true, message: "job was never run".into() })))
            .collect()
    }
}
