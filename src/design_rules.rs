use crate::error::Result;
use crate::rules::{Kind, Rule, Rules};
use crate::template::Template;

/// Rule values that every stage uses, in nanometres.
#[derive(Debug, Clone)]
pub struct DesignRules {
    pub grid: i64,
    pub act_b: i64,
    pub act_c: i64,
    pub act_d: i64,
    pub gat_b: i64,
    pub gat_b1: i64,
    pub gat_c: i64,
    pub gat_d: i64,
    pub cnt_a: i64,
    pub cnt_b: i64,
    pub cnt_c: i64,
    pub cnt_d: i64,
    pub cnt_f: i64,
    pub m1_a: i64,
    pub m1_b: i64,
    pub m1_c1: i64,
    pub m1_d: i64,
    pub v1_a: i64,
    pub v1_b: i64,
    pub v1_c: i64,
    pub v1_c1: i64,
    pub m2_a: i64,
    pub m2_b: i64,
    pub m2_c: i64,
    pub m2_c1: i64,
    pub m2_d: i64,
    pub nw_c1: i64,
    pub nw_e1: i64,
    pub tgo_a: i64,
    pub psd_a: i64,
    pub psd_b: i64,
    pub psd_c: i64,
    pub psd_d: i64,
    pub psd_d1: i64,
    pub psd_i1: i64,
    pub psd_j1: i64,
    pub lu_a: i64,
    pub lu_b: i64,
    /// Every rule above with its source, for `onrow rules`.
    pub sources: Vec<Rule>,
}

impl DesignRules {
    pub fn load(rules: &Rules) -> Result<DesignRules> {
        let mut sources = Vec::new();
        let mut get = |name: &str, kind: Kind| -> Result<i64> {
            let rule = rules.get(name, kind)?;
            sources.push(rule);
            match kind {
                Kind::Area => rules.area_nm2(name),
                _ => rules.nm(name, kind),
            }
        };
        use Kind::*;
        Ok(DesignRules {
            grid: rules.grid_nm(),
            act_b: get("Act.b", Length)?,
            act_c: get("Act.c", Enclosure)?,
            act_d: get("Act.d", Area)?,
            gat_b: get("Gat.b", Length)?,
            gat_b1: get("Gat.b1", Length)?,
            gat_c: get("Gat.c", Enclosure)?,
            gat_d: get("Gat.d", Length)?,
            cnt_a: get("Cnt.a", Length)?,
            cnt_b: get("Cnt.b", Length)?,
            cnt_c: get("Cnt.c", Enclosure)?,
            cnt_d: get("Cnt.d", Enclosure)?,
            cnt_f: get("Cnt.f", Length)?,
            m1_a: get("M1.a", Length)?,
            m1_b: get("M1.b", Length)?,
            m1_c1: get("M1.c1", Enclosure)?,
            m1_d: get("M1.d", Area)?,
            v1_a: get("V1.a", Length)?,
            v1_b: get("V1.b", Length)?,
            v1_c: get("V1.c", Enclosure)?,
            v1_c1: get("V1.c1", Enclosure)?,
            m2_a: get("M2.a", Length)?,
            m2_b: get("M2.b", Length)?,
            m2_c: get("M2.c", Enclosure)?,
            m2_c1: get("M2.c1", Enclosure)?,
            m2_d: get("M2.d", Area)?,
            nw_c1: get("NW.c1", Enclosure)?,
            nw_e1: get("NW.e1", Enclosure)?,
            tgo_a: get("TGO.a", Enclosure)?,
            psd_a: get("pSD.a", Length)?,
            psd_b: get("pSD.b", Length)?,
            psd_c: get("pSD.c", Enclosure)?,
            psd_d: get("pSD.d", Length)?,
            psd_d1: get("pSD.d1", Length)?,
            psd_i1: get("pSD.i1", Enclosure)?,
            psd_j1: get("pSD.j1", Length)?,
            lu_a: get("LU.a", Length)?,
            lu_b: get("LU.b", Length)?,
            sources,
        })
    }

    pub fn up(&self, value: i64) -> i64 {
        (value + self.grid - 1).div_euclid(self.grid) * self.grid
    }

    pub fn half_up(&self, value: i64) -> i64 {
        self.up((value + 1) / 2)
    }
}

/// Tracks that a wire with a via landing can use, clear of the rails.
pub fn usable_tracks(t: &Template, r: &DesignRules) -> Vec<i64> {
    let (_, half) = via_landing_m1(r);
    let rail = t.rail_width / 2;
    let h = t.height();
    (1..t.height_tracks)
        .filter(|&track| {
            let y = t.track_y(track);
            y - half - r.m1_b >= rail && y + half + r.m1_b <= h - rail
        })
        .collect()
}

/// Tracks whose wires or via landings come within M1.b of Metal1 spanning y0 to y1.
pub fn tracks_near(y0: i64, y1: i64, t: &Template, r: &DesignRules) -> Vec<i64> {
    let (_, half) = via_landing_m1(r);
    usable_tracks(t, r)
        .into_iter()
        .filter(|&track| {
            let y = t.track_y(track);
            y - half - r.m1_b < y1 && y + half + r.m1_b > y0
        })
        .collect()
}

/// Half width and half height of the Metal1 landing of a via.
pub fn via_landing_m1(r: &DesignRules) -> (i64, i64) {
    let via = r.v1_a / 2;
    (r.up(via + r.v1_c1), r.up(via + r.v1_c))
}

/// Half width and half height of the Metal2 landing of a via.
pub fn via_landing_m2(r: &DesignRules) -> (i64, i64) {
    let via = r.v1_a / 2;
    (r.up((via + r.m2_c).max(r.m2_a / 2)), r.up(via + r.m2_c1))
}

/// Contact centres in a span, at the contact pitch, centred.
pub fn contact_row(lo: i64, hi: i64, r: &DesignRules) -> Vec<i64> {
    let size = r.cnt_a;
    let pitch = size + r.cnt_b;
    if hi - lo < size {
        return Vec::new();
    }
    let count = (hi - lo - size) / pitch + 1;
    let used = (count - 1) * pitch + size;
    let start = lo + ((hi - lo - used) / 2).div_euclid(r.grid) * r.grid + size / 2;
    (0..count).map(|k| start + k * pitch).collect()
}
