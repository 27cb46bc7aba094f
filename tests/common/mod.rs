use std::path::PathBuf;
use std::process::{Command, Output};

/// Runs the built onrow command from the crate's root.
pub fn onrow(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_onrow"))
        .args(args)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .expect("onrow runs")
}

/// An empty folder of this test process.
pub fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("onrow-test-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    dir
}
