// ============================================================================
// garbled.rs : garbled cell sources end the draw writing nothing
// ============================================================================

#[path = "../../../tests/cases/garbled_device.rs"]
mod garbled_device;
#[path = "../../../tests/cases/garbled_net.rs"]
mod garbled_net;
#[path = "../../../tests/cases/garbled_wire.rs"]
mod garbled_wire;
#[path = "../../../tests/cases/good_inverter.rs"]
mod good_inverter;
#[path = "../../../tests/cases/metal2_buffer.rs"]
mod metal2_buffer;

use std::fs;
use std::path::{Path, PathBuf};
use std::process;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::OnceLock;

use layout::CellSource;
use tech::{Kit, Rules};

fn kit() -> &'static Kit {
    static KIT: OnceLock<Kit> = OnceLock::new();
    KIT.get_or_init(|| Kit::from_env(tech::KIT_NAME).unwrap_or_else(|e| panic!("{e}")))
}

fn rules() -> Rules {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tech/sg13g2_rules.toml");
    Rules::load(&path).unwrap_or_else(|e| panic!("{e}"))
}

/// An empty build folder, removed on drop.
struct Build {
    path: PathBuf,
}

impl Build {
    fn new(name: &str) -> Build {
        static COUNT: AtomicUsize = AtomicUsize::new(0);
        let number = COUNT.fetch_add(1, Ordering::Relaxed);
        let path = std::env::temp_dir().join(format!("bedge-garbled-{}-{number}-{name}", process::id()));
        if path.exists() {
            fs::remove_dir_all(&path).unwrap();
        }
        fs::create_dir_all(&path).unwrap();
        Build { path }
    }

    /// Every file below the folder, at any depth.
    fn files(&self) -> Vec<PathBuf> {
        let mut found = Vec::new();
        let mut folders = vec![self.path.clone()];
        while let Some(folder) = folders.pop() {
            for entry in fs::read_dir(&folder).unwrap() {
                let path = entry.unwrap().path();
                if path.is_dir() {
                    folders.push(path);
                } else {
                    found.push(path);
                }
            }
        }
        found.sort();
        found
    }
}

impl Drop for Build {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.path);
    }
}

/// Draws a garbled source; returns the message after checking that it names
/// the cell and that nothing was written.
fn refused(source: &CellSource) -> String {
    let build = Build::new(&source.name);
    let message = match bedge::draw::draw(source, kit(), &rules(), &build.path) {
        Ok(_) => panic!("{} drew although its source is garbled", source.name),
        Err(message) => message,
    };
    assert!(message.contains(&source.name), "message does not name {}: {message}", source.name);
    let files = build.files();
    assert!(files.is_empty(), "{} left files behind: {files:?}", source.name);
    message
}

#[test]
fn control_draws_three_files() {
    let source = good_inverter::cell();
    let build = Build::new(&source.name);
    bedge::draw::draw(&source, kit(), &rules(), &build.path).unwrap_or_else(|e| panic!("{e}"));

    let mut expected: Vec<PathBuf> = bedge::draw::paths(&build.path, &source.name).to_vec();
    expected.sort();
    assert_eq!(build.files(), expected);
    for path in expected {
        assert!(fs::metadata(&path).unwrap().len() > 0, "{} is empty", path.display());
    }
}

#[test]
fn unknown_net_is_refused() {
    let message = refused(&garbled_net::cell());
    assert!(message.contains("AX"), "{message}");
}

#[test]
fn undrawable_wire_is_refused() {
    let source = garbled_wire::cell();
    let message = refused(&source);
    let after_name = message.replace(&source.name, "");
    assert!(after_name.contains("wire") && after_name.contains("M1_b"), "{message}");
}

#[test]
fn duplicate_device_is_refused() {
    let message = refused(&garbled_device::cell());
    assert!(message.contains("MN") && message.contains("twice"), "{message}");
}

#[test]
fn net_joined_on_metal2_alone_draws() {
    let source = metal2_buffer::cell();
    let build = Build::new(&source.name);
    bedge::draw::draw(&source, kit(), &rules(), &build.path).unwrap_or_else(|e| panic!("{e}"));
}

#[test]
fn metal2_short_of_a_via_is_refused() {
    let message = refused(&metal2_buffer::without_vias(true));
    assert!(message.contains("at least two vias"), "{message}");
    let message = refused(&metal2_buffer::without_vias(false));
    assert!(message.contains("needs a via"), "{message}");
}

