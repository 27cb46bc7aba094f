//! Cell-layout synthesis for upset-hardened 3.3 V rows on IHP SG13G2.

pub mod error;
pub mod rules;
pub mod netlist;
pub mod template;
pub mod place;
pub mod route;
pub mod compact;
pub mod write;
