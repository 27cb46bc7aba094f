use crate::error::{Error, Result};
use crate::place::{Placement, Strip, Tie};
use crate::rules::{Kind, Rule, Rules};
use crate::template::{Span, Template};

/// Rule values that every stage uses, in nanometres.
#[derive(Debug, Clone)]
pub struct DesignRules {
    pub grid: i64,
    pub act_b: i64,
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

pub fn strip_span(t: &Template, strip: Strip, w: i64) -> Span {
    match strip {
        Strip::N => Span(t.n.active.0, t.n.active.0 + w),
        Strip::P => Span(t.p.active.1 - w, t.p.active.1),
    }
}

/// Contact centres of a contact column, within its diffusion and the template's contact span.
pub fn sd_contacts(placement: &Placement, c: usize, strip: Strip, t: &Template, r: &DesignRules) -> Result<Vec<i64>> {
    let w = placement.sd_width(c, strip);
    let span = strip_span(t, strip, w);
    let contact_span = match strip {
        Strip::N => t.n.contacts,
        Strip::P => t.p.contacts,
    };
    let lo = (span.0 + r.cnt_c).max(contact_span.0);
    let hi = (span.1 - r.cnt_c).min(contact_span.1);
    let ys = contact_row(lo, hi, r);
    if ys.is_empty() {
        return Err(Error(format!(
            "{}: no contact fits the {w} nm finger at column {c}",
            placement.cell
        )));
    }
    Ok(ys)
}

/// The Metal1 stripe over a column of contacts.
pub fn stripe_of(ys: &[i64], r: &DesignRules) -> (i64, i64) {
    (ys[0] - r.cnt_a / 2 - r.m1_c1, ys[ys.len() - 1] + r.cnt_a / 2 + r.m1_c1)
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

/// A tie's rows in y: its diffusion, its contact centres and its Metal1 stripe to the rail.
#[derive(Debug, Clone, PartialEq)]
pub struct TieRows {
    pub span: Span,
    pub contacts: Vec<i64>,
    pub stripe: (i64, i64),
}

/// Places a tie in the template's tie zone: the ntap at the top of its zone under the VDD rail,
/// the ptap at the bottom of its zone over the VSS rail.
pub fn tie_rows(cell: &str, tie: &Tie, is_ntap: bool, t: &Template, r: &DesignRules) -> Result<TieRows> {
    let zone = if is_ntap { t.ntap_active } else { t.ptap_active };
    let span = if is_ntap {
        Span(zone.1 - tie.l_nm, zone.1)
    } else {
        Span(zone.0, zone.0 + tie.l_nm)
    };
    let contacts = contact_row(span.0 + r.cnt_c, span.1 - r.cnt_c, r);
    if tie.l_nm > zone.height() || tie.w_nm < r.cnt_a + 2 * r.cnt_c || contacts.is_empty() {
        return Err(Error(format!(
            "{cell}: a {} nm by {} nm tie does not fit the template's tie zone and contacts",
            tie.w_nm, tie.l_nm
        )));
    }
    let half = r.cnt_a / 2;
    let stripe = if is_ntap {
        (contacts[0] - half - r.m1_c1, t.height())
    } else {
        (0, contacts[contacts.len() - 1] + half + r.m1_c1)
    };
    Ok(TieRows { span, contacts, stripe })
}
