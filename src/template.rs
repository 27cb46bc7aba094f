use crate::error::{Error, Result};
use crate::fail;
use crate::rules::{Kind, Rules};
use serde::Deserialize;
use std::path::Path;

#[derive(Debug, Deserialize)]
struct File {
    kit: String,
    tech_lef: String,
    site: SiteFile,
    rails: RailsFile,
    stripes: StripesFile,
    n_strip: StripFile,
    gap: GapFile,
    p_strip: StripFile,
    wells: WellsFile,
    taps: TapsFile,
}

#[derive(Debug, Deserialize)]
struct SiteFile {
    name: String,
    width: f64,
    track: f64,
    height_tracks: i64,
}

#[derive(Debug, Deserialize)]
struct RailsFile {
    width: f64,
}

#[derive(Debug, Deserialize)]
struct StripesFile {
    ptap_active: [f64; 2],
    ptap_psd: [f64; 2],
    ntap_active: [f64; 2],
}

#[derive(Debug, Deserialize)]
struct StripFile {
    active: [f64; 2],
    contacts: [f64; 2],
    tracks: Vec<i64>,
}

#[derive(Debug, Deserialize)]
struct GapFile {
    tracks: Vec<i64>,
}

#[derive(Debug, Deserialize)]
struct WellsFile {
    nwell: [f64; 2],
    nwell_side: f64,
    psd: [f64; 2],
    psd_side: f64,
    thick_oxide: [f64; 2],
    thick_oxide_side: f64,
}

#[derive(Debug, Deserialize)]
struct TapsFile {
    ptap_active: [f64; 2],
    ptap_psd_enclosure: f64,
    ntap_active: [f64; 2],
}

/// A vertical span in nanometres, bottom and top.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Span(pub i64, pub i64);

impl Span {
    pub fn height(&self) -> i64 {
        self.1 - self.0
    }
}

#[derive(Debug, Clone)]
pub struct Strip {
    pub active: Span,
    pub contacts: Span,
    pub tracks: Vec<i64>,
}

/// The row template in nanometres.
#[derive(Debug, Clone)]
pub struct Template {
    pub kit: String,
    pub tech_lef: String,
    pub site_name: String,
    pub site: i64,
    pub track: i64,
    pub height_tracks: i64,
    pub rail_width: i64,
    /// The ptap stripe under VSS and the ntap stripe under VDD, across every cell.
    pub ptap_stripe: Span,
    pub ptap_stripe_psd: Span,
    pub ntap_stripe: Span,
    pub n: Strip,
    pub gap_tracks: Vec<i64>,
    pub p: Strip,
    pub nwell: Span,
    pub nwell_side: i64,
    pub psd: Span,
    pub psd_side: i64,
    pub thick_oxide: Span,
    pub thick_oxide_side: i64,
    /// Zones of the ties that a netlist lists, such as hvtap's own.
    pub ptap_active: Span,
    pub ptap_psd_enclosure: i64,
    pub ntap_active: Span,
}

fn nm(value: f64, what: &str, file: &str) -> Result<i64> {
    let scaled = value * 1000.0;
    let rounded = scaled.round();
    if (scaled - rounded).abs() > 1e-6 {
        fail!("{file}: {what} = {value} is not a whole number of nanometres");
    }
    Ok(rounded as i64)
}

fn span(values: [f64; 2], what: &str, file: &str) -> Result<Span> {
    let span = Span(nm(values[0], what, file)?, nm(values[1], what, file)?);
    if span.1 <= span.0 {
        fail!("{file}: {what} is empty or reversed");
    }
    Ok(span)
}

impl Template {
    pub fn load(path: &Path) -> Result<Template> {
        let file_name = path.display().to_string();
        let text =
            std::fs::read_to_string(path).map_err(|e| Error(format!("{file_name}: cannot read the template: {e}")))?;
        Template::parse(&text, &file_name)
    }

    pub fn parse(text: &str, file_name: &str) -> Result<Template> {
        let file: File = toml::from_str(text).map_err(|e| Error(format!("{file_name}: {e}")))?;
        let strip = |s: &StripFile, name: &str| -> Result<Strip> {
            Ok(Strip {
                active: span(s.active, &format!("{name}.active"), file_name)?,
                contacts: span(s.contacts, &format!("{name}.contacts"), file_name)?,
                tracks: s.tracks.clone(),
            })
        };
        Ok(Template {
            kit: file.kit,
            tech_lef: file.tech_lef,
            site_name: file.site.name,
            site: nm(file.site.width, "site.width", file_name)?,
            track: nm(file.site.track, "site.track", file_name)?,
            height_tracks: file.site.height_tracks,
            rail_width: nm(file.rails.width, "rails.width", file_name)?,
            ptap_stripe: span(file.stripes.ptap_active, "stripes.ptap_active", file_name)?,
            ptap_stripe_psd: span(file.stripes.ptap_psd, "stripes.ptap_psd", file_name)?,
            ntap_stripe: span(file.stripes.ntap_active, "stripes.ntap_active", file_name)?,
            n: strip(&file.n_strip, "n_strip")?,
            gap_tracks: file.gap.tracks,
            p: strip(&file.p_strip, "p_strip")?,
            nwell: span(file.wells.nwell, "wells.nwell", file_name)?,
            nwell_side: nm(file.wells.nwell_side, "wells.nwell_side", file_name)?,
            psd: span(file.wells.psd, "wells.psd", file_name)?,
            psd_side: nm(file.wells.psd_side, "wells.psd_side", file_name)?,
            thick_oxide: span(file.wells.thick_oxide, "wells.thick_oxide", file_name)?,
            thick_oxide_side: nm(file.wells.thick_oxide_side, "wells.thick_oxide_side", file_name)?,
            ptap_active: span(file.taps.ptap_active, "taps.ptap_active", file_name)?,
            ptap_psd_enclosure: nm(file.taps.ptap_psd_enclosure, "taps.ptap_psd_enclosure", file_name)?,
            ntap_active: span(file.taps.ntap_active, "taps.ntap_active", file_name)?,
        })
    }

    pub fn height(&self) -> i64 {
        self.track * self.height_tracks
    }

    pub fn track_y(&self, track: i64) -> i64 {
        track * self.track
    }

    /// Checks every value against the kit's rules and technology LEF.
    pub fn check(&self, rules: &Rules, pdk_root: &Path) -> Result<()> {
        let mut problems = Vec::new();
        let mut need = |ok: bool, rule: &str, what: String| {
            if !ok {
                problems.push(format!("{what} breaks {rule}"));
            }
        };
        let r = |name: &str, kind: Kind| rules.nm(name, kind);
        let grid = rules.grid_nm();
        let h = self.height();

        // pitches from the technology LEF
        let lef_path = self.tech_lef.replace("$PDK_ROOT", &pdk_root.display().to_string());
        let (m1_pitch, m2_pitch) = lef_pitches(Path::new(&lef_path))?;
        need(
            self.track == m1_pitch,
            "the Metal1 pitch of the technology LEF",
            format!("track {}", self.track),
        );
        need(
            self.site == m2_pitch,
            "the Metal2 pitch of the technology LEF",
            format!("site width {}", self.site),
        );

        // grid
        for (what, v) in self.all_values() {
            need(v % grid == 0, "the 5 nm grid", format!("{what} = {v} nm"));
        }

        let m1_b = r("M1.b", Kind::Length)?;
        let m1_a = r("M1.a", Kind::Length)?;
        let cnt_a = r("Cnt.a", Kind::Length)?;
        let cnt_c = r("Cnt.c", Kind::Enclosure)?;
        let cnt_e = r("Cnt.e", Kind::Length)?;
        let m1_c1 = r("M1.c1", Kind::Enclosure)?;
        let v1_a = r("V1.a", Kind::Length)?;
        let v1_c = r("V1.c", Kind::Enclosure)?;
        let tgo_a = r("TGO.a", Kind::Enclosure)?;
        let tgo_c = r("TGO.c", Kind::Enclosure)?;
        let nw_c1 = r("NW.c1", Kind::Enclosure)?;
        let nw_d1 = r("NW.d1", Kind::Length)?;
        let nw_e1 = r("NW.e1", Kind::Enclosure)?;
        let nw_f1 = r("NW.f1", Kind::Length)?;
        let psd_c = r("pSD.c", Kind::Enclosure)?;
        let psd_c1 = r("pSD.c1", Kind::Enclosure)?;
        let psd_a = r("pSD.a", Kind::Length)?;
        let gat_d = r("Gat.d", Kind::Length)?;
        let psd_b = r("pSD.b", Kind::Length)?;
        let psd_d = r("pSD.d", Kind::Length)?;
        let psd_d1 = r("pSD.d1", Kind::Length)?;
        let psd_i1 = r("pSD.i1", Kind::Enclosure)?;
        let psd_j1 = r("pSD.j1", Kind::Length)?;
        let act_b = r("Act.b", Kind::Length)?;
        let gat_b = r("Gat.b", Kind::Length)?;
        let gat_c = r("Gat.c", Kind::Enclosure)?;

        // rails
        need(self.rail_width >= m1_a, "M1.a", "rail width".into());
        let rail_half = self.rail_width / 2;
        // wires on tracks: a via landing is the tallest shape on a track
        let landing_half = (v1_a + 2 * v1_c) / 2;
        let wire_half = landing_half.max(m1_a / 2);

        // strips: contacts inside the active, stripes clear of the rails
        for (name, strip) in [("n_strip", &self.n), ("p_strip", &self.p)] {
            need(
                strip.contacts.0 - strip.active.0 >= cnt_c,
                "Cnt.c",
                format!("{name} contacts"),
            );
            need(
                strip.active.1 - strip.contacts.1 >= cnt_c,
                "Cnt.c",
                format!("{name} contacts"),
            );
            need(strip.contacts.height() >= cnt_a, "Cnt.a", format!("{name} contacts"));
            for &t in &strip.tracks {
                let y = self.track_y(t);
                need(
                    y - landing_half >= strip.contacts.0 - m1_c1 && y + landing_half <= strip.contacts.1 + m1_c1,
                    "the strip's contact span",
                    format!("{name} track {t}"),
                );
                need(
                    y - landing_half >= rail_half + m1_b && y + landing_half <= h - rail_half - m1_b,
                    "M1.b",
                    format!("{name} track {t} against the rails"),
                );
            }
        }
        need(
            self.n.contacts.0 - m1_c1 >= rail_half + m1_b,
            "M1.b",
            "n stripes against the VSS rail".into(),
        );
        need(
            self.p.contacts.1 + m1_c1 <= h - rail_half - m1_b,
            "M1.b",
            "p stripes against the VDD rail".into(),
        );

        // stripes: centred on the edges so that flipped rows join them, a contact row under each rail
        let stripe_least = cnt_a + 2 * cnt_c;
        for (name, stripe, edge) in [
            ("stripes.ptap_active", self.ptap_stripe, 0),
            ("stripes.ntap_active", self.ntap_stripe, h),
        ] {
            need(
                stripe.0 + stripe.1 == 2 * edge,
                "the shared rail",
                format!("{name} must be centred on its edge"),
            );
            need(
                stripe.height() >= stripe_least,
                "Cnt.c",
                format!("{name} around its contacts"),
            );
            need(
                rail_half >= cnt_a / 2 + m1_c1,
                "M1.c1",
                format!("rail over the contacts of {name}"),
            );
        }
        need(
            self.ptap_stripe_psd.0 + self.ptap_stripe_psd.1 == 0,
            "the shared rail",
            "stripes.ptap_psd must be centred on the bottom edge".into(),
        );
        need(
            self.ptap_stripe_psd.1 - self.ptap_stripe.1 >= psd_c1,
            "pSD.c1",
            "pSD around the ptap stripe".into(),
        );
        need(
            self.ptap_stripe_psd.height() >= psd_a,
            "pSD.a",
            "pSD of the ptap stripe".into(),
        );
        need(
            self.psd_side >= psd_c1,
            "pSD.c1",
            "pSD beyond the ptap stripe's ends at the side edges".into(),
        );

        // sides: diffusion keeps Act.b / 2 from a side edge, so the layers around it reach past;
        // the stripes run to the side edges, so at a row's end the layers reach past them
        need(
            self.psd_side + act_b / 2 >= psd_c,
            "pSD.c",
            "pSD band beyond the side edges".into(),
        );
        need(
            self.thick_oxide_side >= tgo_a,
            "TGO.a",
            "ThickGateOx beyond the stripes' ends at the side edges".into(),
        );
        need(
            self.site + 2 * self.thick_oxide_side >= r("TGO.f", Kind::Length)?,
            "TGO.f",
            "ThickGateOx of a one-site cell".into(),
        );
        need(
            self.site + 2 * self.nwell_side >= r("NW.a", Kind::Length)?,
            "NW.a",
            "NWell of a one-site cell".into(),
        );
        need(
            self.nwell_side >= nw_e1,
            "NW.e1",
            "NWell beyond the ntap stripe's ends at the side edges".into(),
        );

        // thick oxide over the stripes, the gates and the ties of the tie zones
        need(
            self.ptap_stripe.0 - self.thick_oxide.0 >= tgo_a,
            "TGO.a",
            "ThickGateOx below the ptap stripe".into(),
        );
        need(
            self.thick_oxide.1 - self.ntap_stripe.1 >= tgo_a,
            "TGO.a",
            "ThickGateOx above the ntap stripe".into(),
        );
        need(
            self.n.active.0 - self.thick_oxide.0 >= tgo_c && self.thick_oxide.1 - self.p.active.1 >= tgo_c,
            "TGO.c",
            "ThickGateOx around the gates".into(),
        );

        // gap tracks: clear of the stripes, poly contacts clear of the actives
        for &t in &self.gap_tracks {
            let y = self.track_y(t);
            need(
                y - wire_half >= self.n.contacts.1 + m1_c1 + m1_b,
                "M1.b",
                format!("gap track {t} against n stripes"),
            );
            need(
                y + wire_half <= self.p.contacts.0 - m1_c1 - m1_b,
                "M1.b",
                format!("gap track {t} against p stripes"),
            );
            need(
                y - cnt_a / 2 - self.n.active.1 >= cnt_e,
                "Cnt.e",
                format!("gap track {t} poly contact against the n active"),
            );
            need(
                self.p.active.0 - (y + cnt_a / 2) >= cnt_e,
                "Cnt.e",
                format!("gap track {t} poly contact against the p active"),
            );
        }
        // gate end caps between flipped rows, and against the stripes
        need(
            2 * (self.n.active.0 - gat_c) >= gat_b,
            "Gat.b",
            "n gate end caps across the VSS rail".into(),
        );
        need(
            2 * (h - self.p.active.1 - gat_c) >= gat_b,
            "Gat.b",
            "p gate end caps across the VDD rail".into(),
        );
        need(
            self.n.active.0 - gat_c - self.ptap_stripe.1 >= gat_d,
            "Gat.d",
            "n gate end caps against the ptap stripe".into(),
        );
        need(
            self.ntap_stripe.0 - (self.p.active.1 + gat_c) >= gat_d,
            "Gat.d",
            "p gate end caps against the ntap stripe".into(),
        );
        need(
            self.n.active.0 - self.ptap_stripe.1 >= act_b,
            "Act.b",
            "n active against the ptap stripe".into(),
        );
        need(
            self.ntap_stripe.0 - self.p.active.1 >= act_b,
            "Act.b",
            "p active against the ntap stripe".into(),
        );

        // NWell
        need(
            self.nwell.0 - self.n.active.1 >= nw_d1,
            "NW.d1",
            "NWell bottom against the n active".into(),
        );
        need(
            self.p.active.0 - self.nwell.0 >= nw_c1,
            "NW.c1",
            "NWell bottom around the p active".into(),
        );
        need(
            self.nwell.1 - self.p.active.1 >= nw_c1,
            "NW.c1",
            "NWell top around the p active".into(),
        );
        need(
            self.ntap_stripe.0 - self.nwell.0 >= nw_e1 && self.nwell.1 - self.ntap_stripe.1 >= nw_e1,
            "NW.e1",
            "NWell around the ntap stripe".into(),
        );
        need(
            self.ntap_active.0 - self.nwell.0 >= nw_e1 && self.nwell.1 - self.ntap_active.1 >= nw_e1,
            "NW.e1",
            "NWell around the ntap zone".into(),
        );
        need(
            self.nwell.0 - self.ptap_stripe.1 >= nw_f1 && self.nwell.0 - self.ptap_active.1 >= nw_f1,
            "NW.f1",
            "NWell against the ptap stripe and the ptap zone".into(),
        );

        // pSD band
        need(
            self.psd.0 - self.n.active.1 >= psd_j1,
            "pSD.j1",
            "pSD band against the n gates".into(),
        );
        need(
            self.psd.0 - self.n.active.1 >= psd_d,
            "pSD.d",
            "pSD band against the n active".into(),
        );
        need(
            self.p.active.0 - self.psd.0 >= psd_i1,
            "pSD.i1",
            "pSD band around the p gates".into(),
        );
        need(
            self.psd.1 - self.p.active.1 >= psd_i1,
            "pSD.i1",
            "pSD band around the p gates".into(),
        );
        need(
            self.p.active.0 - self.psd.0 >= psd_c,
            "pSD.c",
            "pSD band around the p active".into(),
        );
        // the ntap stripe is centred on the top edge, so this also holds it from the band of
        // the flipped row above
        need(
            self.ntap_stripe.0 - self.psd.1 >= psd_d1,
            "pSD.d1",
            "pSD band against the ntap stripe".into(),
        );
        // bands of flipped rows stay apart: where they touched, band ends of the two rows made
        // necks narrower than pSD.a
        need(
            2 * (h - self.psd.1) >= psd_b,
            "pSD.b",
            "pSD bands of flipped rows".into(),
        );

        // the ptap stripe's pSD against the n gates and n active
        need(
            self.n.active.0 - self.ptap_stripe_psd.1 >= psd_j1,
            "pSD.j1",
            "n gates against the ptap stripe's pSD".into(),
        );
        need(
            self.n.active.0 - self.ptap_stripe_psd.1 >= psd_d,
            "pSD.d",
            "n active against the ptap stripe's pSD".into(),
        );

        // tie zones, bounded by the stripes
        need(
            self.ptap_active.0 - self.ptap_stripe.1 >= act_b,
            "Act.b",
            "ptap zone against the ptap stripe".into(),
        );
        need(
            self.ntap_stripe.0 - self.ntap_active.1 >= act_b,
            "Act.b",
            "ntap zone against the ntap stripe".into(),
        );
        let ptap_psd_bottom = self.ptap_active.0 - self.ptap_psd_enclosure;
        need(
            self.ptap_psd_enclosure >= psd_c1,
            "pSD.c1",
            "pSD around the ptap".into(),
        );
        need(
            ptap_psd_bottom <= self.ptap_stripe_psd.1 || ptap_psd_bottom - self.ptap_stripe_psd.1 >= psd_b,
            "pSD.b",
            "ptap pSD against the ptap stripe's pSD, which it must join or keep apart".into(),
        );
        need(
            ptap_psd_bottom + self.n.active.0 >= psd_j1,
            "pSD.j1",
            "ptap pSD against n gates of the flipped row below".into(),
        );
        if problems.is_empty() {
            Ok(())
        } else {
            Err(Error(format!("template: {}", problems.join("; "))))
        }
    }

    fn all_values(&self) -> Vec<(String, i64)> {
        let mut values = vec![
            ("site.width".to_string(), self.site),
            ("site.track".to_string(), self.track),
            ("rails.width".to_string(), self.rail_width),
            (
                "rails.width / 2".to_string(),
                if self.rail_width % 2 == 0 {
                    self.rail_width / 2
                } else {
                    1
                },
            ),
            ("wells.nwell_side".to_string(), self.nwell_side),
            ("wells.thick_oxide_side".to_string(), self.thick_oxide_side),
            ("wells.psd_side".to_string(), self.psd_side),
            ("taps.ptap_psd_enclosure".to_string(), self.ptap_psd_enclosure),
        ];
        for (name, s) in [
            ("n_strip.active", self.n.active),
            ("n_strip.contacts", self.n.contacts),
            ("p_strip.active", self.p.active),
            ("p_strip.contacts", self.p.contacts),
            ("wells.nwell", self.nwell),
            ("wells.psd", self.psd),
            ("taps.ptap_active", self.ptap_active),
            ("taps.ntap_active", self.ntap_active),
            ("stripes.ptap_active", self.ptap_stripe),
            ("stripes.ptap_psd", self.ptap_stripe_psd),
            ("stripes.ntap_active", self.ntap_stripe),
            ("wells.thick_oxide", self.thick_oxide),
        ] {
            values.push((format!("{name}[0]"), s.0));
            values.push((format!("{name}[1]"), s.1));
        }
        values
    }
}

/// Metal1 and Metal2 PITCH of a technology LEF, in nanometres.
fn lef_pitches(path: &Path) -> Result<(i64, i64)> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| Error(format!("{}: cannot read the technology LEF: {e}", path.display())))?;
    let mut layer = String::new();
    let mut m1 = None;
    let mut m2 = None;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["LAYER", name, ..] if !line.contains(';') => layer = name.to_string(),
            ["PITCH", value, ..] => {
                let v: f64 = value
                    .trim_end_matches(';')
                    .parse()
                    .map_err(|_| Error(format!("{}: unreadable PITCH of {layer}", path.display())))?;
                let v = (v * 1000.0).round() as i64;
                if layer == "Metal1" {
                    m1 = Some(v);
                } else if layer == "Metal2" {
                    m2 = Some(v);
                }
            }
            _ => {}
        }
    }
    match (m1, m2) {
        (Some(a), Some(b)) => Ok((a, b)),
        _ => Err(Error(format!("{}: no PITCH for Metal1 or Metal2", path.display()))),
    }
}
