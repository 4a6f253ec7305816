// ============================================================================
// common/mod.rs : kit location and temporary kit trees for tests
// ============================================================================

#![allow(dead_code)]

use std::fs;
use std::path::{Path, PathBuf};
use std::process;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::OnceLock;

use tech::{
    Kit, CELL_GDS, CELL_LEF, KIT_NAME, LAYER_MAP, LAYER_PROPERTIES, RULE_DECK, RULE_VALUES,
    TECH_LEF,
};

/// Every kit file Kit::load reads.
pub const KIT_FILES: [&str; 7] = [
    RULE_VALUES,
    RULE_DECK,
    LAYER_PROPERTIES,
    LAYER_MAP,
    CELL_LEF,
    TECH_LEF,
    CELL_GDS,
];

pub fn pdk_root() -> PathBuf {
    let root =
        std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the folder that holds the kit");
    PathBuf::from(root)
}

/// The kit, read once per test binary.
pub fn kit() -> &'static Kit {
    static KIT: OnceLock<Kit> = OnceLock::new();
    KIT.get_or_init(|| Kit::load(&pdk_root(), KIT_NAME).unwrap_or_else(|e| panic!("{e}")))
}

pub fn rules_file() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tech/sg13g2_rules.toml")
}

/// A copy of the kit's files in a temporary folder, removed on drop.
pub struct TempKit {
    pub pdk_root: PathBuf,
}

impl TempKit {
    pub fn new(name: &str) -> TempKit {
        static COUNT: AtomicUsize = AtomicUsize::new(0);
        let number = COUNT.fetch_add(1, Ordering::Relaxed);
        let root =
            std::env::temp_dir().join(format!("tech-test-{}-{number}-{name}", process::id()));
        if root.exists() {
            fs::remove_dir_all(&root).unwrap();
        }
        let source = pdk_root().join(KIT_NAME);
        let kit = TempKit { pdk_root: root };
        for relative in KIT_FILES {
            let target = kit.file(relative);
            fs::create_dir_all(target.parent().unwrap()).unwrap();
            fs::copy(source.join(relative), &target).unwrap();
        }
        kit
    }

    pub fn file(&self, relative: &str) -> PathBuf {
        self.pdk_root.join(KIT_NAME).join(relative)
    }

    pub fn load(&self) -> Result<Kit, tech::TechError> {
        Kit::load(&self.pdk_root, KIT_NAME)
    }
}

impl Drop for TempKit {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.pdk_root);
    }
}

pub fn temp_file(name: &str, contents: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("tech-test-{}-{name}", process::id()));
    fs::write(&path, contents).unwrap();
    path
}
