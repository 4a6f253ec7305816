// ============================================================================
// pool.rs : worker threads over a queue that grows as jobs finish
// ============================================================================

use std::collections::VecDeque;
use std::panic::{self, AssertUnwindSafe};
use std::sync::{mpsc, Condvar, Mutex};
use std::thread;

struct Queue<J> {
    jobs: VecDeque<J>,
    closed: bool,
}

/// Runs jobs on `workers` threads. `finish` sees each finished job on the
/// calling thread and returns the jobs that follow from it. The first error
/// stops the queue; jobs already running end, and their errors are kept too.
pub fn run<J, R>(
    jobs: Vec<J>,
    workers: usize,
    work: impl Fn(&J) -> Result<R, String> + Sync,
    mut finish: impl FnMut(J, Result<R, String>) -> Result<Vec<J>, String>,
) -> Result<(), Vec<String>>
where
    J: Send,
    R: Send,
{
    let mut outstanding = jobs.len();
    let queue = Mutex::new(Queue { jobs: jobs.into(), closed: false });
    let ready = Condvar::new();
    let (sender, receiver) = mpsc::channel::<(J, Result<R, String>)>();
    let mut errors = Vec::new();

    thread::scope(|scope| {
        for _ in 0..workers.max(1) {
            let sender = sender.clone();
            let (queue, ready, work) = (&queue, &ready, &work);
            scope.spawn(move || loop {
                let job = {
                    let mut queue = queue.lock().unwrap();
                    loop {
                        if queue.closed {
                            return;
                        }
                        if let Some(job) = queue.jobs.pop_front() {
                            break job;
                        }
                        queue = ready.wait(queue).unwrap();
                    }
                };
                let result = panic::catch_unwind(AssertUnwindSafe(|| work(&job)))
                    .unwrap_or_else(|_| Err("the job's worker panicked".to_string()));
                if sender.send((job, result)).is_err() {
                    return;
                }
            });
        }
        drop(sender);

        while outstanding > 0 {
            let Ok((job, result)) = receiver.recv() else { break };
            outstanding -= 1;
            match finish(job, result) {
                Ok(more) => {
                    outstanding += more.len();
                    queue.lock().unwrap().jobs.extend(more);
                    ready.notify_all();
                }
                Err(message) => {
                    errors.push(message);
                    break;
                }
            }
        }

        queue.lock().unwrap().closed = true;
        ready.notify_all();
        for (_, result) in receiver.iter() {
            if let Err(message) = result {
                errors.push(message);
            }
        }
    });

    if errors.is_empty() {
        Ok(())
    } else {
        Err(errors)
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn runs_every_job_and_its_followers() {
        let mut seen = Vec::new();
        let result = run(
            vec![1u32, 2, 3],
            2,
            |&n| Ok(n * 10),
            |job, result| {
                seen.push(result.unwrap());
                Ok(if job < 3 { vec![job + 10] } else { vec![] })
            },
        );
        assert!(result.is_ok());
        seen.sort();
        assert_eq!(seen, [10, 20, 30, 110, 120]);
    }

    #[test]
    fn an_error_stops_the_queue() {
        let mut finished = 0;
        let result = run(
            (0..50u32).collect(),
            1,
            |&n| if n == 2 { Err(format!("job {n} failed")) } else { Ok(n) },
            |_, result| {
                finished += 1;
                result.map(|_| vec![])
            },
        );
        assert_eq!(result.unwrap_err(), ["job 2 failed"]);
        assert!(finished < 50);
    }

    #[test]
    fn a_panic_is_an_error() {
        let result = run(vec![0u32], 1, |_| -> Result<u32, String> { panic!("boom") }, |_, r| r.map(|_| vec![]));
        assert_eq!(result.unwrap_err(), ["the job's worker panicked"]);
    }
}
