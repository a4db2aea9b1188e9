//! Writing one run's files whole or not at all.
//!
//! Every file is first written into a private temporary folder beside its target, named
//! after the process and a counter, so concurrent runs never share a temporary name. The
//! files are then moved into place while the run holds an exclusive lock on each target
//! folder, so two runs writing into one folder never interleave their moves. A failed move
//! puts back what was there before, and folders the run made are removed again. A run that
//! was killed leaves its private folder behind; the next run into that folder removes it.

use std::fs::{self, File};
use std::io;
use std::path::{Component, Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

static RUNS: AtomicUsize = AtomicUsize::new(0);

/// The path made absolute, with `.` and `..` taken out and the symbolic links of its
/// longest existing folder resolved, so two spellings of one file compare equal.
pub fn resolved(path: &Path) -> Result<PathBuf, String> {
    let absolute = std::env::current_dir().map_err(|e| format!("cannot read the working folder: {}", e))?.join(path);
    let mut lexical = PathBuf::new();
    for component in absolute.components() {
        match component {
            Component::CurDir => {}
            Component::ParentDir => {
                lexical.pop();
            }
            other => lexical.push(other.as_os_str()),
        }
    }
    let mut existing = lexical.clone();
    let mut rest = Vec::new();
    while !existing.exists() {
        match (existing.file_name().map(|n| n.to_os_string()), existing.parent()) {
            (Some(name), Some(parent)) => {
                rest.push(name);
                existing = parent.to_path_buf();
            }
            _ => break,
        }
    }
    let mut full = existing.canonicalize().unwrap_or(existing);
    for name in rest.iter().rev() {
        full.push(name);
    }
    Ok(full)
}

/// Makes `folder` and any missing folders above it, and returns those it made, outermost first.
fn make_folders(folder: &Path) -> Result<Vec<PathBuf>, String> {
    let mut missing = Vec::new();
    let mut next = Some(folder);
    while let Some(f) = next {
        if f.as_os_str().is_empty() || f.is_dir() {
            break;
        }
        missing.push(f.to_path_buf());
        next = f.parent();
    }
    missing.reverse();
    let mut made = Vec::new();
    for f in missing {
        match fs::create_dir(&f) {
            Ok(()) => made.push(f),
            Err(e) if e.kind() == io::ErrorKind::AlreadyExists && f.is_dir() => {}
            Err(e) => {
                remove_folders(&made);
                return Err(format!("cannot make {}: {}", f.display(), e));
            }
        }
    }
    Ok(made)
}

/// Removes folders a run made, innermost first, where they are still empty.
fn remove_folders(made: &[PathBuf]) {
    for folder in made.iter().rev() {
        let _ = fs::remove_dir(folder);
    }
}

/// A private temporary folder inside `folder`, unique to this process and call.
fn private_folder(folder: &Path) -> Result<PathBuf, String> {
    loop {
        let run = RUNS.fetch_add(1, Ordering::SeqCst);
        let path = folder.join(format!(".avrow-{}-{}", std::process::id(), run));
        match fs::create_dir(&path) {
            Ok(()) => return Ok(path),
            Err(e) if e.kind() == io::ErrorKind::AlreadyExists => continue,
            Err(e) => return Err(format!("cannot make a temporary folder in {}: {}", folder.display(), e)),
        }
    }
}

/// The process id in a private folder's name, `.avrow-<pid>-<n>`.
fn leftover_pid(name: &str) -> Option<u32> {
    let (pid, run) = name.strip_prefix(".avrow-")?.split_once('-')?;
    let digits = |text: &str| !text.is_empty() && text.bytes().all(|b| b.is_ascii_digit());
    if !digits(pid) || !digits(run) {
        return None;
    }
    pid.parse().ok()
}

fn process_alive(pid: u32) -> bool {
    // without /proc no process can be told to have ended, so every folder is left alone
    if !Path::new("/proc/self").exists() {
        return true;
    }
    Path::new("/proc").join(pid.to_string()).exists()
}

/// Removes the private folders in `folder` whose process has ended, and returns a line for
/// each one it could not remove.
fn sweep_leftovers(
    folder: &Path,
    alive: &dyn Fn(u32) -> bool,
    remove: &dyn Fn(&Path) -> io::Result<()>,
) -> Vec<String> {
    let entries = match fs::read_dir(folder) {
        Ok(entries) => entries,
        Err(e) => return vec![format!("cannot list {} for leftover folders: {}", folder.display(), e)],
    };
    let mut notes = Vec::new();
    for entry in entries {
        let entry = match entry {
            Ok(entry) => entry,
            Err(e) => {
                notes.push(format!("cannot list {} for leftover folders: {}", folder.display(), e));
                continue;
            }
        };
        let Some(pid) = entry.file_name().to_str().and_then(leftover_pid) else { continue };
        if alive(pid) {
            continue;
        }
        let path = entry.path();
        match fs::symlink_metadata(&path) {
            Ok(meta) if meta.is_dir() => {
                if let Err(e) = remove(&path) {
                    notes.push(format!("could not remove the leftover folder {}: {}", path.display(), e));
                }
            }
            Ok(_) => notes.push(format!(
                "could not remove {}: it has the name of a leftover folder but is not a folder, so it is left in place",
                path.display()
            )),
            Err(e) => notes.push(format!("could not remove the leftover folder {}: {}", path.display(), e)),
        }
    }
    notes
}

/// An exclusive lock on a folder, held until the file is dropped.
fn lock_folder(folder: &Path) -> io::Result<File> {
    let file = File::open(folder)?;
    file.lock()?;
    Ok(file)
}

/// Sweeps under the folder's lock, so two runs that start together never remove one folder at once.
fn sweep_locked(folder: &Path) -> Vec<String> {
    match lock_folder(folder) {
        Ok(_held) => sweep_leftovers(folder, &process_alive, &|path| fs::remove_dir_all(path)),
        Err(e) => vec![format!("cannot lock {} to remove leftover folders: {}", folder.display(), e)],
    }
}

struct Target {
    given: PathBuf,
    path: PathBuf,
    new: PathBuf,
    old: PathBuf,
}

/// Writes every file of `files`, or none of them. `make` is a folder the run may create
/// (the output folder); every other target's folder must exist already.
pub fn write_set(files: &[(PathBuf, Vec<u8>)], make: Option<&Path>) -> Result<(), String> {
    let mut paths: Vec<(PathBuf, PathBuf)> = Vec::new();
    for (given, _) in files {
        let path = resolved(given)?;
        if path.file_name().is_none() {
            return Err(format!("{} does not name a file", given.display()));
        }
        if let Some((other, _)) = paths.iter().find(|(_, p)| *p == path) {
            return Err(format!(
                "{} is the same file as {}; a run writes each file once",
                given.display(),
                other.display()
            ));
        }
        paths.push((given.clone(), path));
    }
    let made = match make {
        Some(folder) => make_folders(&resolved(folder)?)?,
        None => Vec::new(),
    };
    let mut folders: Vec<PathBuf> = Vec::new();
    for (given, path) in &paths {
        let folder = path.parent().unwrap_or(Path::new("/")).to_path_buf();
        if !folder.is_dir() {
            remove_folders(&made);
            return Err(format!("cannot write {}: folder {} does not exist", given.display(), folder.display()));
        }
        if !folders.contains(&folder) {
            folders.push(folder);
        }
    }
    // a fixed order of locks, so two runs over the same folders cannot wait on each other
    folders.sort();
    for folder in &folders {
        for note in sweep_locked(folder) {
            eprintln!("avrow: {}", note);
        }
    }
    let mut privates: Vec<PathBuf> = Vec::new();
    for folder in &folders {
        match private_folder(folder) {
            Ok(p) => privates.push(p),
            Err(e) => {
                cleanup(&privates, &made);
                return Err(e);
            }
        }
    }
    let targets: Vec<Target> = paths
        .iter()
        .enumerate()
        .map(|(k, (given, path))| {
            let folder = folders.iter().position(|f| Some(f.as_path()) == path.parent()).unwrap_or(0);
            Target {
                given: given.clone(),
                path: path.clone(),
                new: privates[folder].join(format!("{}.new", k)),
                old: privates[folder].join(format!("{}.old", k)),
            }
        })
        .collect();
    let result = write_and_move(files, &targets, &folders);
    cleanup(&privates, if result.is_ok() { &[] } else { &made });
    result
}

fn cleanup(privates: &[PathBuf], made: &[PathBuf]) {
    for p in privates {
        let _ = fs::remove_dir_all(p);
    }
    remove_folders(made);
}

fn write_and_move(files: &[(PathBuf, Vec<u8>)], targets: &[Target], folders: &[PathBuf]) -> Result<(), String> {
    for (target, (_, bytes)) in targets.iter().zip(files) {
        fs::write(&target.new, bytes).map_err(|e| format!("cannot write {}: {}", target.given.display(), e))?;
    }
    let mut locks = Vec::new();
    for folder in folders {
        locks.push(lock_folder(folder).map_err(|e| format!("cannot lock {}: {}", folder.display(), e))?);
    }
    let mut moved: Vec<(&Target, bool)> = Vec::new();
    for target in targets {
        match move_into_place(target) {
            Ok(had_old) => moved.push((target, had_old)),
            Err(e) => {
                for (done, had_old) in moved.iter().rev() {
                    if *had_old {
                        let _ = fs::rename(&done.old, &done.path);
                    } else {
                        let _ = fs::remove_file(&done.path);
                    }
                }
                return Err(e);
            }
        }
    }
    drop(locks);
    Ok(())
}

/// Keeps a link to the file being replaced, then renames the new one over it, so the
/// target is never absent and the old file can be put back.
fn move_into_place(target: &Target) -> Result<bool, String> {
    let fail = |e: io::Error| format!("cannot write {}: {}", target.given.display(), e);
    let had_old = match fs::symlink_metadata(&target.path) {
        Ok(m) if m.is_dir() => {
            return Err(format!("{} is a folder; avrow does not replace a folder with a file", target.given.display()))
        }
        Ok(_) => {
            if fs::hard_link(&target.path, &target.old).is_err() {
                fs::copy(&target.path, &target.old).map_err(fail)?;
            }
            true
        }
        Err(e) if e.kind() == io::ErrorKind::NotFound => false,
        Err(e) => return Err(fail(e)),
    };
    fs::rename(&target.new, &target.path).map_err(fail)?;
    Ok(had_old)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("avrow-files-{}-{}", name, std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn listing(folder: &Path) -> Vec<String> {
        let mut names: Vec<String> =
            fs::read_dir(folder).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().to_string()).collect();
        names.sort();
        names
    }

    #[test]
    fn writes_all_and_leaves_no_temporary() {
        let folder = scratch("all");
        let out = folder.join("out/deeper");
        let files = vec![(out.join("a.gds"), b"one".to_vec()), (out.join("a.lef"), b"two".to_vec())];
        write_set(&files, Some(&out)).unwrap();
        assert_eq!(listing(&out), ["a.gds", "a.lef"]);
        assert_eq!(fs::read(out.join("a.lef")).unwrap(), b"two");
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_folder_in_the_way_leaves_the_old_set() {
        let folder = scratch("inway");
        fs::write(folder.join("a.gds"), b"old").unwrap();
        fs::create_dir(folder.join("a.lef")).unwrap();
        let files = vec![(folder.join("a.gds"), b"new".to_vec()), (folder.join("a.lef"), b"new".to_vec())];
        let err = write_set(&files, Some(&folder)).unwrap_err();
        assert!(err.contains("a.lef is a folder"), "{}", err);
        // a.gds was moved in before a.lef failed, and is put back
        assert_eq!(fs::read(folder.join("a.gds")).unwrap(), b"old");
        assert_eq!(listing(&folder), ["a.gds", "a.lef"]);
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_missing_folder_makes_nothing() {
        let folder = scratch("missing");
        let out = folder.join("out");
        let files = vec![(out.join("a.gds"), b"one".to_vec()), (folder.join("nosuch/r.txt"), b"r".to_vec())];
        let err = write_set(&files, Some(&out)).unwrap_err();
        assert!(err.contains("does not exist"), "{}", err);
        assert!(listing(&folder).is_empty(), "{:?}", listing(&folder));
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn one_file_named_twice_is_refused() {
        let folder = scratch("twice");
        let files = vec![(folder.join("a.gds"), b"one".to_vec()), (folder.join("./x/../a.gds"), b"two".to_vec())];
        let err = write_set(&files, Some(&folder)).unwrap_err();
        assert!(err.contains("is the same file as"), "{}", err);
        assert!(listing(&folder).is_empty());
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn private_folder_names() {
        assert_eq!(leftover_pid(".avrow-123-4"), Some(123));
        for name in [".avrow-12x-4", ".avrow-123-", ".avrow--4", "avrow-1-2", ".avrow-+1-2", ".avrow-1-2.old"] {
            assert_eq!(leftover_pid(name), None, "{}", name);
        }
    }

    #[test]
    fn sweep_removes_only_ended_runs_and_names_what_it_left() {
        let folder = scratch("sweep");
        for name in [".avrow-10-0", ".avrow-20-0", ".avrow-40-0", ".avrow-50-7"] {
            fs::create_dir(folder.join(name)).unwrap();
            fs::write(folder.join(name).join("0.new"), b"part").unwrap();
        }
        fs::write(folder.join(".avrow-30-0"), b"a file").unwrap();
        fs::write(folder.join("a.gds"), b"view").unwrap();
        let alive = |pid: u32| pid == 20;
        // the folder of process 40 stands for one that cannot be removed
        let remove = |path: &Path| {
            if path.ends_with(".avrow-40-0") {
                Err(io::Error::new(io::ErrorKind::PermissionDenied, "permission denied"))
            } else {
                fs::remove_dir_all(path)
            }
        };
        let notes = sweep_leftovers(&folder, &alive, &remove);
        assert_eq!(listing(&folder), [".avrow-20-0", ".avrow-30-0", ".avrow-40-0", "a.gds"]);
        assert_eq!(notes.len(), 2, "{:?}", notes);
        assert!(notes.iter().any(|n| n.contains(".avrow-30-0") && n.contains("not a folder")), "{:?}", notes);
        assert!(notes.iter().any(|n| n.contains(".avrow-40-0") && n.contains("permission denied")), "{:?}", notes);
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn sweep_of_an_unreadable_folder_says_so() {
        let folder = scratch("unlisted").join("absent");
        let notes = sweep_leftovers(&folder, &|_| false, &|path| fs::remove_dir_all(path));
        assert!(notes.len() == 1 && notes[0].contains("cannot list"), "{:?}", notes);
    }
}
