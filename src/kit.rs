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

// DEVICE MODELS

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Model {
    HvNmos, // sg13_hv_nmos
    HvPmos, // sg13_hv_pmos
    Ntap,   // ntap1
    Ptap,   // ptap1
}

impl Model {
    pub const ALL: [Model; 4] = [Model::HvNmos, Model::HvPmos, Model::Ntap, Model::Ptap];

    /// The kit's subcircuit name.
    pub fn name(self) -> &'static str {
        match self {
            Model::HvNmos => "sg13_hv_nmos",
            Model::HvPmos => "sg13_hv_pmos",
            Model::Ntap => "ntap1",
            Model::Ptap => "ptap1",
        }
    }

    pub fn from_name(name: &str) -> Option<Model> {
        Model::ALL
            .into_iter()
            .find(|model| model.name().eq_ignore_ascii_case(name))
    }

    pub fn is_mos(self) -> bool {
        matches!(self, Model::HvNmos | Model::HvPmos)
    }

    /// Terminal names in netlist order.
    ///
    /// A tap's first terminal is the contacted tie and its second the well or substrate,
    /// as the kit's LVS deck names them (TIE, WELL) and as its PyCells number their pins.
    pub fn terminals(self) -> &'static [&'static str] {
        if self.is_mos() {
            &["d", "g", "s", "b"]
        } else {
            &["tie", "well"]
        }
    }

    /// The file under the kit's ngspice models folder that defines the subcircuit.
    pub fn kit_file(self) -> &'static str {
        if self.is_mos() {
            "sg13g2_moshv_mod.lib"
        } else {
            "resistors_mod.lib"
        }
    }
}

/// The kit's MOS devices of the other oxide, which the row template does not take.
pub const OTHER_OXIDE: [&str; 2] = ["sg13_lv_nmos", "sg13_lv_pmos"];

/// The kit's name of a device of the other oxide, matched without regard to case.
pub fn other_oxide(name: &str) -> Option<&'static str> {
    OTHER_OXIDE.into_iter().find(|other| other.eq_ignore_ascii_case(name))
}
