use std::path::{Path, PathBuf};

use anyhow::{Context, Result};
use sha2::{Digest, Sha256};

use super::{Job, JobResult, SCHEMA};
use crate::kit::models::hex;

/// Results stored under the SHA-256 of everything that decides them.
pub struct Cache {
    dir: PathBuf,
}

/// A stored result with the id of the job that made it, for reading by eye.
#[derive(Debug, Clone, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Entry {
    pub id: String,
    pub result: JobResult,
}

/// What the cache holds for a job whose result must be there.
#[derive(Debug, Clone, PartialEq)]
pub enum Stored {
    Missing,
    /// An entry that does not parse or does not fit its job, with the reason.
    Garbled(String),
    Found(JobResult),
}

/// What a key is made of, besides the job itself.
#[derive(Debug, Clone)]
pub struct KeyContext {
    pub ngspice_version: String,
    /// Digest of the contents of every file that the deck loads.
    pub files_digest: String,
}

pub fn key(job: &Job, context: &KeyContext) -> String {
    key_under_schema(job, context, SCHEMA)
}

fn key_under_schema(job: &Job, context: &KeyContext, schema: u32) -> String {
    let mut hasher = Sha256::new();
    let mut field = |name: &str, bytes: &[u8]| {
        hasher.update(name.as_bytes());
        hasher.update((bytes.len() as u64).to_le_bytes());
        hasher.update(bytes);
    };
    field("schema", &schema.to_le_bytes());
    field("ngspice", context.ngspice_version.as_bytes());
    field("files", context.files_digest.as_bytes());
    field("deck", job.deck.as_bytes());
    field("seed", format!("{:?}", job.seed).as_bytes());
    // points carry the measurement definitions, thresholds included
    field("points", serde_json::to_string(&job.points).unwrap_or_default().as_bytes());
    field("searches", serde_json::to_string(&job.searches).unwrap_or_default().as_bytes());
    hex(&hasher.finalize())
}

impl Cache {
    pub fn new(dir: &Path) -> Result<Cache> {
        std::fs::create_dir_all(dir).with_context(|| format!("cannot create {}", dir.display()))?;
        Ok(Cache { dir: dir.to_path_buf() })
    }

    fn path(&self, key: &str) -> PathBuf {
        self.dir.join(&key[..2]).join(format!("{key}.json"))
    }

    /// A stored result, used only when it parses completely and fits the job.
    pub fn get(&self, key: &str, job: &Job) -> Option<JobResult> {
        let text = std::fs::read_to_string(self.path(key)).ok()?;
        let entry: Entry = serde_json::from_str(&text).ok()?;
        entry.result.fits(job).then_some(entry.result)
    }

    /// A stored result read back strictly: a missing entry and a garbled one are told apart.
    pub fn stored(&self, key: &str, job: &Job) -> Stored {
        let path = self.path(key);
        let text = match std::fs::read_to_string(&path) {
            Ok(text) => text,
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => return Stored::Missing,
            Err(error) => return Stored::Garbled(format!("cannot read {}: {error}", path.display())),
        };
        match serde_json::from_str::<Entry>(&text) {
            Err(error) => Stored::Garbled(format!("{} does not parse: {error}", path.display())),
            Ok(entry) if !entry.result.fits(job) => Stored::Garbled(format!("{} does not fit job {}: a value is missing or not finite", path.display(), job.id)),
            Ok(entry) => Stored::Found(entry.result),
        }
    }

    pub fn put(&self, key: &str, job: &Job, result: &JobResult) -> Result<()> {
        let path = self.path(key);
        let dir = path.parent().expect("cache entries sit in a folder");
        std::fs::create_dir_all(dir)?;

        // write and rename, so an interrupted run leaves no partial entry
        let partial = dir.join(format!(".{key}.{}", std::process::id()));
        let entry = Entry { id: job.id.clone(), result: result.clone() };
        std::fs::write(&partial, serde_json::to_string(&entry)?)?;
        std::fs::rename(&partial, &path)?;
        Ok(())
    }

    pub fn entry_path(&self, key: &str) -> PathBuf {
        self.path(key)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::jobs::{Measure, Point, Tran, Until};
    use crate::measure::{Edge, Thresholds};

    fn thresholds() -> Thresholds {
        crate::measure::tests::thresholds(1.0)
    }

    fn job() -> Job {
        Job {
            id: "inv".into(),
            deck: "* deck\n.end\n".into(),
            seed: None,
            points: vec![Point {
                commands: vec!["alter cload 1e-15".into()],
                tran: Tran { step: 1e-12, stop: 1e-9, max_step: 1e-11, until: None },
                vdd: 1.8,
                measures: vec![Measure::Edge {
                    input: "v(a)".into(),
                    input_edge: Edge::Rise,
                    output: "v(y)".into(),
                    output_edge: Edge::Fall,
                    after: 0.0,
                    settle_by: Some(1e-9),
                    thresholds: thresholds(),
                }],
            }],
            searches: Vec::new(),
        }
    }

    fn context() -> KeyContext {
        KeyContext { ngspice_version: "ngspice-45".into(), files_digest: "abc".into() }
    }

    #[test]
    fn key_follows_every_input() {
        let base = key(&job(), &context());
        assert_eq!(base, key(&job(), &context()));

        let mut seeded = job();
        seeded.seed = Some(7);
        assert_ne!(base, key(&seeded, &context()));

        let mut moved = job();
        moved.points[0].commands[0] = "alter cload 2e-15".into();
        assert_ne!(base, key(&moved, &context()));

        let mut threshold = job();
        if let Measure::Edge { thresholds, .. } = &mut threshold.points[0].measures[0] {
            thresholds.output_fall = 40.0;
        }
        assert_ne!(base, key(&threshold, &context()));

        let mut files = context();
        files.files_digest = "abd".into();
        assert_ne!(base, key(&job(), &files));

        let mut version = context();
        version.ngspice_version = "ngspice-44".into();
        assert_ne!(base, key(&job(), &version));
    }

    #[test]
    fn a_sample_rerun_at_half_the_step_or_with_another_stop_misses() {
        let dir = crate::scratch::ScratchFolder::temporary("cache").unwrap();
        let cache = Cache::new(&dir).unwrap();
        let mut sample = job();
        sample.seed = Some(1_000_007);
        sample.points[0].tran.until = Some(Until { armed: 7.458333e-10, node: "y".into(), edge: Edge::Rise, level: 1.44 });
        let result = JobResult { points: vec![vec![vec![1e-11, 2e-11]]], searches: Vec::new(), analysis_seconds: 0.1 };
        cache.put(&key(&sample, &context()), &sample, &result).unwrap();
        assert_eq!(cache.get(&key(&sample, &context()), &sample), Some(result));

        // half the largest step, as the floor's rerun sends it, and the largest step alone
        let mut half = sample.clone();
        half.points[0].tran.step /= 2.0;
        half.points[0].tran.max_step /= 2.0;
        let mut largest_only = sample.clone();
        largest_only.points[0].tran.max_step /= 2.0;

        // another stop condition, down to one unit in the last place of the level
        let stop = |change: &dyn Fn(&mut Until)| {
            let mut changed = sample.clone();
            change(changed.points[0].tran.until.as_mut().unwrap());
            changed
        };
        let mut unstopped = sample.clone();
        unstopped.points[0].tran.until = None;
        let reruns = [
            half,
            largest_only,
            unstopped,
            stop(&|until| until.armed += 1e-12),
            stop(&|until| until.level = f64::from_bits(until.level.to_bits() + 1)),
            stop(&|until| until.edge = Edge::Fall),
            stop(&|until| until.node = "a".into()),
        ];
        for rerun in &reruns {
            assert_eq!(cache.get(&key(rerun, &context()), rerun), None, "{:?} read the cached sample", rerun.points[0].tran);
        }
    }

    #[test]
    fn schema_is_in_the_key() {
        assert_ne!(key_under_schema(&job(), &context(), SCHEMA + 1), key(&job(), &context()));
    }

    #[test]
    fn truncated_or_unfit_entry_is_not_used() {
        let dir = crate::scratch::ScratchFolder::temporary("cache").unwrap();
        let cache = Cache::new(&dir).unwrap();
        let job = job();
        let key = key(&job, &context());
        let result = JobResult { points: vec![vec![vec![1e-11, 2e-11]]], searches: Vec::new(), analysis_seconds: 0.1 };
        cache.put(&key, &job, &result).unwrap();
        assert_eq!(cache.get(&key, &job), Some(result.clone()));

        let text = std::fs::read_to_string(cache.entry_path(&key)).unwrap();
        std::fs::write(cache.entry_path(&key), &text[..text.len() / 2]).unwrap();
        assert_eq!(cache.get(&key, &job), None);

        let short = JobResult { points: vec![vec![vec![1e-11]]], searches: Vec::new(), analysis_seconds: 0.1 };
        cache.put(&key, &job, &short).unwrap();
        assert_eq!(cache.get(&key, &job), None);
    }

    #[test]
    fn a_stored_result_is_found_missing_or_garbled() {
        let dir = crate::scratch::ScratchFolder::temporary("cache").unwrap();
        let cache = Cache::new(&dir).unwrap();
        let job = job();
        let key = key(&job, &context());
        assert_eq!(cache.stored(&key, &job), Stored::Missing);

        let result = JobResult { points: vec![vec![vec![1e-11, 2e-11]]], searches: Vec::new(), analysis_seconds: 0.1 };
        cache.put(&key, &job, &result).unwrap();
        assert_eq!(cache.stored(&key, &job), Stored::Found(result));

        // serde_json writes a NaN as null
        let nan = JobResult { points: vec![vec![vec![f64::NAN, 2e-11]]], searches: Vec::new(), analysis_seconds: 0.1 };
        cache.put(&key, &job, &nan).unwrap();
        assert!(std::fs::read_to_string(cache.entry_path(&key)).unwrap().contains("null"));
        assert!(matches!(cache.stored(&key, &job), Stored::Garbled(_)));
        assert_eq!(cache.get(&key, &job), None);

        std::fs::write(cache.entry_path(&key), "{\"id\": \"inv\", \"result\": ").unwrap();
        assert!(matches!(cache.stored(&key, &job), Stored::Garbled(_)));
    }

    #[test]
    fn cached_values_come_back_bit_for_bit() {
        const MISS: &str = "invarro:miss:json-float-roundtrip";
        let pending = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/pending")).expect("signoff/pending");
        let listed = pending.lines().any(|line| line.split_whitespace().next() == Some(MISS));

        // serde_json's default float parser reads the first value one unit in the last place low
        let dir = crate::scratch::ScratchFolder::temporary("cache").unwrap();
        let cache = Cache::new(&dir).unwrap();
        let job = job();
        let key = key(&job, &context());
        let values = vec![0.9421327650386379, 3.7056179775280896e-10];
        let result = JobResult { points: vec![vec![values.clone()]], searches: Vec::new(), analysis_seconds: 0.1 };
        cache.put(&key, &job, &result).unwrap();
        let read = cache.get(&key, &job).unwrap();
        let bits = |list: &[f64]| list.iter().map(|v| v.to_bits()).collect::<Vec<_>>();
        if listed {
            assert_ne!(bits(&read.points[0][0]), bits(&values), "{MISS} no longer misses; drop its row from signoff/pending");
        } else {
            assert_eq!(bits(&read.points[0][0]), bits(&values));
        }
    }
}
