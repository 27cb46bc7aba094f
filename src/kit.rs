use crate::error::{err, Result};
use std::ffi::OsString;
use std::path::PathBuf;

pub const VDD: &str = "VDD";
pub const VSS: &str = "VSS";

/// The rail that a net name stands for. The kit's KLayout LVS reads SPICE names without regard
/// to case, so vdd and Vss are the rails as well.
pub fn rail(name: &str) -> Option<&'static str> {
    [VDD, VSS].into_iter().find(|rail| rail.eq_ignore_ascii_case(name))
}

pub fn is_rail(name: &str) -> bool {
    rail(name).is_some()
}

/// PDK_ROOT from the environment, the one place it is read.
pub fn pdk_root() -> Result<PathBuf> {
    pdk_root_from(std::env::var_os("PDK_ROOT"))
}

pub fn pdk_root_from(value: Option<OsString>) -> Result<PathBuf> {
    match value {
        Some(value) if !value.is_empty() => Ok(PathBuf::from(value)),
        _ => err("PDK_ROOT is not set"),
    }
}
