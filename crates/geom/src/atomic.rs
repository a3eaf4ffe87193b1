//! A file written whole, by any number of threads and processes at once.
//!
//! Each writer writes a temporary file of its own beside the target (named by the process id and a
//! process-wide counter), then renames it over the target (atomic within one file system): a reader sees
//! the old file or one writer's whole new one, never a part, and the last rename wins. A name shared by
//! every writer (`<stem>.partial`) let two processes building one cell rename each other's file away.

use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicU64, Ordering};

static NEXT: AtomicU64 = AtomicU64::new(0);

/// `<file name>.<pid>.<n>.tmp` in the folder of `path`: unique among the writers of this process, and
/// across processes by the pid.
fn temp_path(path: &Path) -> PathBuf {
    let n = NEXT.fetch_add(1, Ordering::Relaxed);
    let name = path.file_name().map(|s| s.to_string_lossy().into_owned()).unwrap_or_default();
    path.with_file_name(format!("{name}.{}.{n}.tmp", std::process::id()))
}

/// Writes `path` whole: creates its folder, lets `write` fill a temporary path of this writer's own,
/// then renames that over `path`. On any error the temporary file is removed and `path` is left as it
/// was; the error names the file.
pub fn write_atomic(path: &Path, write: impl FnOnce(&Path) -> Result<(), String>) -> Result<(), String> {
    if let Some(dir) = path.parent().filter(|d| !d.as_os_str().is_empty()) {
        std::fs::create_dir_all(dir).map_err(|e| format!("{}: {e}", dir.display()))?;
    }
    let tmp = temp_path(path);
    let done = write(&tmp).and_then(|_| std::fs::rename(&tmp, path).map_err(|e| format!("{}: {e}", path.display())));
    if done.is_err() {
        let _ = std::fs::remove_file(&tmp);
    }
    done
}

/// `write_atomic` of text or bytes.
pub fn write_file_atomic(path: &Path, data: impl AsRef<[u8]>) -> Result<(), String> {
    write_atomic(path, |tmp| std::fs::write(tmp, data.as_ref()).map_err(|e| format!("{}: {e}", path.display())))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::sync::{Arc, Barrier};

    fn fresh_dir(tag: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("geom_atomic_{tag}_{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(&d).unwrap();
        d
    }

    fn names(d: &Path) -> Vec<String> {
        let mut v: Vec<String> = std::fs::read_dir(d).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
        v.sort();
        v
    }

    #[test]
    fn eight_threads_one_path() {
        const WRITERS: usize = 8;
        let d = fresh_dir("threads");
        let path = d.join("shared.txt");
        // distinct, long contents: an interleaved or cut write is no writer's whole text
        let texts: Vec<Vec<u8>> = (0..WRITERS).map(|i| vec![b'A' + i as u8; 200_000]).collect();
        let bar = Arc::new(Barrier::new(WRITERS));
        let results: Vec<Result<(), String>> = std::thread::scope(|s| {
            let hs: Vec<_> = texts
                .iter()
                .map(|t| {
                    let (bar, path) = (bar.clone(), &path);
                    s.spawn(move || {
                        bar.wait();
                        write_file_atomic(path, t)
                    })
                })
                .collect();
            hs.into_iter().map(|h| h.join().unwrap()).collect()
        });
        let failed: Vec<_> = results.iter().filter_map(|r| r.as_ref().err()).collect();
        assert!(failed.is_empty(), "{} of {WRITERS} writers failed: {failed:?}", failed.len());
        let got = std::fs::read(&path).unwrap();
        assert!(texts.contains(&got), "the file ({} bytes) is no writer's whole text", got.len());
        assert_eq!(names(&d), ["shared.txt"], "temporary files left");
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn temp_names_differ_per_call() {
        let p = Path::new("out/x.lef");
        let (a, b) = (temp_path(p), temp_path(p));
        assert_ne!(a, b);
        assert_eq!(a.parent(), p.parent());
        assert!(a.file_name().unwrap().to_string_lossy().starts_with(&format!("x.lef.{}.", std::process::id())));
    }

    #[test]
    fn failed_write_leaves_old_file_and_no_temp() {
        let d = fresh_dir("fail");
        let path = d.join("shared.txt");
        write_file_atomic(&path, "old").unwrap();
        // the writer creates its temporary file, then fails
        let r = write_atomic(&path, |tmp| {
            std::fs::write(tmp, "half").unwrap();
            Err("planted".to_string())
        });
        assert_eq!(r, Err("planted".to_string()));
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "old");
        assert_eq!(names(&d), ["shared.txt"]);
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn creates_the_folder() {
        let d = fresh_dir("mkdir");
        let path = d.join("a").join("b.txt");
        write_file_atomic(&path, b"x").unwrap();
        assert_eq!(std::fs::read(&path).unwrap(), b"x");
        std::fs::remove_dir_all(&d).unwrap();
    }
}
