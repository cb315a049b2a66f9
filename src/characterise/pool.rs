use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::{Condvar, Mutex};
use std::time::Duration;

/// Bounds how many ngspice processes run at once.
pub struct Slots {
    free: Mutex<usize>,
    ready: Condvar,
}

impl Slots {
    pub fn new(count: usize) -> Slots {
        Slots {
            free: Mutex::new(count.max(1)),
            ready: Condvar::new(),
        }
    }

    fn take(&self) {
        let mut free = self.free.lock().unwrap();
        while *free == 0 {
            free = self.ready.wait(free).unwrap();
        }
        *free -= 1;
    }

    fn give(&self) {
        *self.free.lock().unwrap() += 1;
        self.ready.notify_one();
    }
}

/// One ngspice run: a deck in a folder of its own.
#[derive(Clone, Debug)]
pub struct Job {
    /// cell, corner and what the run measures, for every message about it
    pub label: String,
    pub dir: PathBuf,
    pub deck: String,
    /// Files the deck must write, read back after the run.
    pub outputs: Vec<String>,
}

#[derive(Clone, Debug)]
pub struct Done {
    pub log: String,
    pub files: Vec<String>,
    /// user plus system time of the ngspice process
    pub cpu: Duration,
}

/// Log lines that mean ngspice did not do what the deck asked, whatever its exit status.
const FAILURES: &[&str] = &[
    "error",
    "timestep too small",
    "simulation interrupted",
    "unable to find definition",
    "unknown model",
    "could not find",
    "aborted",
];

pub fn failure_in(log: &str) -> Option<String> {
    log.lines()
        .find(|line| {
            let l = line.to_ascii_lowercase();
            FAILURES.iter().any(|f| l.contains(f))
        })
        .map(|l| l.trim().to_string())
}

#[cfg(unix)]
fn wait_with_usage(child: &mut std::process::Child) -> Result<(i32, Duration), String> {
    let mut status: libc::c_int = 0;
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    let pid = child.id() as libc::pid_t;
    let got = unsafe { libc::wait4(pid, &mut status, 0, &mut usage) };
    if got != pid {
        return Err(format!(
            "waiting for ngspice failed: {}",
            std::io::Error::last_os_error()
        ));
    }
    let tv = |t: libc::timeval| Duration::from_secs(t.tv_sec as u64) + Duration::from_micros(t.tv_usec as u64);
    let cpu = tv(usage.ru_utime) + tv(usage.ru_stime);
    let code = if libc::WIFEXITED(status) {
        libc::WEXITSTATUS(status)
    } else {
        -1
    };
    Ok((code, cpu))
}

/// Runs one job in its folder, with the kit's .spiceinit beside the deck. Any exit status but
/// zero, any failure line in the log or any missing output is an error naming the job.
pub fn run(job: &Job, spiceinit: &str, slots: &Slots, ngspice: &Path) -> Result<Done, String> {
    let fail = |what: String| format!("{}: {what}", job.label);
    let _ = std::fs::remove_dir_all(&job.dir);
    std::fs::create_dir_all(&job.dir).map_err(|e| fail(format!("cannot make {}: {e}", job.dir.display())))?;
    std::fs::write(job.dir.join(".spiceinit"), spiceinit).map_err(|e| fail(e.to_string()))?;
    std::fs::write(job.dir.join("deck.sp"), &job.deck).map_err(|e| fail(e.to_string()))?;
    let log_path = job.dir.join("ngspice.log");
    let log_file = std::fs::File::create(&log_path).map_err(|e| fail(e.to_string()))?;
    slots.take();
    let result = Command::new(ngspice)
        .arg("-b")
        .arg("deck.sp")
        .current_dir(&job.dir)
        .env("PDK", "ihp-sg13g2")
        .stdin(Stdio::null())
        .stdout(log_file.try_clone().map_err(|e| fail(e.to_string()))?)
        .stderr(log_file)
        .spawn()
        .map_err(|e| fail(format!("cannot start {}: {e}", ngspice.display())))
        .and_then(|mut child| wait_with_usage(&mut child).map_err(fail));
    slots.give();
    let (code, cpu) = result?;
    let _ = std::fs::write(job.dir.join("cpu_seconds"), format!("{:.3}\n", cpu.as_secs_f64()));
    let log = std::fs::read_to_string(&log_path).unwrap_or_default();
    if code != 0 {
        return Err(fail(format!(
            "ngspice exited with status {code}{}",
            failure_in(&log).map(|l| format!(": {l}")).unwrap_or_default()
        )));
    }
    if let Some(line) = failure_in(&log) {
        return Err(fail(format!("ngspice reported: {line}")));
    }
    let mut files = Vec::new();
    for name in &job.outputs {
        let path = job.dir.join(name);
        files.push(
            std::fs::read_to_string(&path)
                .map_err(|_| fail(format!("ngspice wrote no {name} (see {})", log_path.display())))?,
        );
    }
    Ok(Done { log, files, cpu })
}
