//! spec/limits.toml against its sources, so that editing either side alone fails:
//!
//! - every limit (any table with `value` and `text`, found by walking the TOML, so a new entry
//!   is covered without touching this file): `text` writes `value`; it has a `reason` or a
//!   `source` and a `quote`; a quote of the specification (`../shared/reference/requirements.md`), the
//!   README or the kit's typical Liberty header is found there, whitespace-normalised; `text`
//!   is in its quote;
//! - `[sdc.*]`: each SDC file holds exactly those values, and every SDC file under tests/cases
//!   has an entry;
//! - derates: no `set_timing_derate` in tcl/, yosys/ or the SDC files (`derate.timing_derates`),
//!   `slew_derate_from_library` of the kit's header and of the committed sample as the spec says;
//! - `[rc_corners]`: one entry per process corner the tool accepts, each the flow's RC rule file.
//!
//! The `past_limit_spec_*` cases feed the same checking functions small inline variants and show
//! them rejected: the spec test can fail.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use toml::Value;

fn repo() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn specification_path() -> PathBuf {
    repo().join("../shared/reference/requirements.md")
}

fn pdk_root() -> PathBuf {
    std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| "/opt/pdk".into())
}

fn kit_lib_path() -> PathBuf {
    pdk_root().join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
}

fn flow_platform() -> PathBuf {
    std::env::var_os("FLOW_HOME")
        .map(PathBuf::from)
        .unwrap_or_else(|| "/opt/orfs/flow".into())
        .join("platforms/ihp-sg13g2")
}

const SAMPLE: &str = "tests/cases/gate_sample_tt_1p20V_25C.lib";

// ---------------------------------------------------------------------------------------------
// text handling

/// Whitespace collapsed to single spaces, Markdown quote markers (`> `) at line starts dropped.
fn normalise(s: &str) -> String {
    s.lines()
        .map(|l| {
            let t = l.trim_start();
            t.strip_prefix('>').unwrap_or(t)
        })
        .flat_map(str::split_whitespace)
        .collect::<Vec<_>>()
        .join(" ")
}

/// `needle` occurs in `hay` as a whole: not inside a longer number or word (`5%` is not in
/// `25%`, `40` is not in `-40`).
fn contains_token(hay: &str, needle: &str) -> bool {
    let (Some(first), Some(last)) = (needle.chars().next(), needle.chars().next_back()) else {
        return false;
    };
    let word = |c: char| c.is_alphanumeric() || c == '_';
    let mut from = 0;
    while let Some(i) = hay[from..].find(needle) {
        let at = from + i;
        let before = hay[..at].chars().next_back();
        let mut rest = hay[at + needle.len()..].chars();
        let (after, after2) = (rest.next(), rest.next());
        // a number or word does not continue to the left (`25%` holds no `5%`, `-40` no `40`)
        let open_left = !(word(first) || "-+.".contains(first)) || before.is_none_or(|c| !(word(c) || "-+.".contains(c)));
        // nor to the right (`1.65` holds no `1.6`, `1` is in `1;` and in `1.` ending a sentence)
        let open_right = !word(last)
            || after.is_none_or(|c| !(word(c) || (c == '.' && last.is_ascii_digit() && after2.is_some_and(|d| d.is_ascii_digit()))));
        if open_left && open_right {
            return true;
        }
        from = at + first.len_utf8();
    }
    false
}

/// The number a limit's `text` writes, in the unit the code uses: `25%` 0.25, `25 mV` 0.025,
/// `0.35 V`, `-55 C`, `1 ps` (a key ending `_ps`), `60 minutes`, `2 cores`, `N time points`, plain numbers, and
/// the words `twice` 2, `none`, `fixed seeds` and `no error or warning` 0.
fn text_value(key: &str, text: &str) -> Result<f64, String> {
    let t = text.trim();
    match t.to_ascii_lowercase().as_str() {
        "twice" => return Ok(2.0),
        "none" | "fixed seeds" | "no error or warning" => return Ok(0.0),
        _ => {}
    }
    let end = t
        .char_indices()
        .find(|&(i, c)| !(c.is_ascii_digit() || c == '.' || (i == 0 && (c == '-' || c == '+'))))
        .map(|(i, _)| i)
        .unwrap_or(t.len());
    let number: f64 = t[..end].parse().map_err(|_| format!("{key}: text '{text}' does not start with a number or a known word"))?;
    let unit = t[end..].trim();
    let scale = match unit {
        "" | "V" | "C" | "minutes" | "cores" | "time points" => 1.0,
        "%" => 0.01,
        "mV" => 1e-3,
        "ps" if key.ends_with("_ps") => 1.0,
        "ps" => return Err(format!("{key}: text '{text}' is in ps but the key does not say _ps")),
        other => return Err(format!("{key}: text '{text}' has a unit '{other}' this test does not know")),
    };
    Ok(number * scale)
}

fn as_f64(v: &Value) -> Option<f64> {
    match v {
        Value::Integer(i) => Some(*i as f64),
        Value::Float(f) => Some(*f),
        _ => None,
    }
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-12 * a.abs().max(b.abs()).max(1.0)
}

// ---------------------------------------------------------------------------------------------
// the limits

/// The texts the quotes are found in; each is the file's text or why it could not be read.
struct Sources {
    specification: Result<String, String>,
    readme: Result<String, String>,
    kit_header: Result<String, String>,
}

fn read(path: &Path, what: &str) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|e| format!("{what} not readable at {}: {e}", path.display()))
}

/// The kit Liberty's header: the text before its first cell.
fn header_of(lib: &str) -> String {
    match lib.find("\n  cell (").or_else(|| lib.find("cell (")) {
        Some(i) => lib[..i].to_string(),
        None => lib.to_string(),
    }
}

impl Sources {
    fn project() -> Sources {
        Sources {
            specification: read(&specification_path(), "the specification (../shared/reference/requirements.md beside the repository)"),
            readme: read(&repo().join("README.md"), "README.md"),
            kit_header: read(&kit_lib_path(), "the kit's typical Liberty ($PDK_ROOT, default /opt/pdk)").map(|t| header_of(&t)),
        }
    }
}

/// Every limit of a limits file: (dotted key, its table), for each table holding `value`.
fn limits_of(v: &Value) -> Vec<(String, toml::Table)> {
    fn walk(prefix: &str, t: &toml::Table, out: &mut Vec<(String, toml::Table)>) {
        for (k, v) in t {
            let key = if prefix.is_empty() { k.clone() } else { format!("{prefix}.{k}") };
            if let Value::Table(sub) = v {
                if sub.contains_key("value") || sub.contains_key("text") || sub.contains_key("quote") {
                    out.push((key, sub.clone()));
                } else {
                    walk(&key, sub, out);
                }
            }
        }
    }
    let mut out = Vec::new();
    if let Value::Table(t) = v {
        walk("", t, &mut out);
    }
    out
}

fn str_field<'a>(t: &'a toml::Table, name: &str) -> Option<&'a str> {
    t.get(name).and_then(Value::as_str).map(str::trim)
}

/// Every problem of one limit, each naming its key.
fn check_limit(key: &str, t: &toml::Table, src: &Sources) -> Vec<String> {
    let mut bad = Vec::new();
    let Some(value) = t.get("value").and_then(as_f64) else {
        return vec![format!("{key}: no numeric `value`")];
    };
    let Some(text) = str_field(t, "text") else {
        return vec![format!("{key}: no `text`")];
    };
    // 1. text writes value
    match text_value(key, text) {
        Ok(v) if same(v, value) => {}
        Ok(v) => bad.push(format!("{key}: value {value} disagrees with its text '{text}' ({v})")),
        Err(e) => bad.push(e),
    }
    // 2. a reason, or a source and its quote
    let reason = str_field(t, "reason").filter(|r| !r.is_empty());
    let source = str_field(t, "source");
    let quote = str_field(t, "quote");
    match (source, quote) {
        (None, None) if reason.is_none() => bad.push(format!("{key}: neither a `reason` nor a `source` with a `quote`")),
        (None, None) => {}
        (Some(_), None) | (Some(_), Some("")) => bad.push(format!("{key}: a `source` without a `quote`")),
        (None, Some(_)) => bad.push(format!("{key}: a `quote` without a `source`")),
        (Some(s), Some(q)) => {
            let nq = normalise(q);
            if !contains_token(&nq, &normalise(text)) {
                bad.push(format!("{key}: text '{text}' is not in its quote \"{q}\""));
            }
            let found_in = |doc: &Result<String, String>, name: &str| match doc {
                Ok(d) => {
                    if !normalise(d).contains(&nq) {
                        Some(format!("{key}: quote \"{q}\" is not in {name}"))
                    } else {
                        None
                    }
                }
                Err(e) => Some(format!("{key}: source {s}: {e}")),
            };
            let problem = match s {
                "specification" => found_in(&src.specification, &format!("the specification ({})", specification_path().display())),
                "README.md" => found_in(&src.readme, "README.md"),
                "kit" => found_in(&src.kit_header, &format!("the kit's header ({})", kit_lib_path().display())),
                s if s.strip_prefix("issue ").is_some_and(|n| n.trim().parse::<u32>().is_ok()) => None,
                other => Some(format!("{key}: unknown source '{other}' (specification, README.md, kit or issue N)")),
            };
            bad.extend(problem);
        }
    }
    bad
}

/// Every problem of every limit of a limits file's text.
fn check_limits(toml_text: &str, src: &Sources) -> Vec<String> {
    let v: Value = match toml::from_str(toml_text) {
        Ok(v) => v,
        Err(e) => return vec![format!("does not parse: {e}")],
    };
    let limits = limits_of(&v);
    if limits.is_empty() {
        return vec!["no limit found".into()];
    }
    limits.iter().flat_map(|(k, t)| check_limit(k, t, src)).collect()
}

// ---------------------------------------------------------------------------------------------
// SDC files

/// The text of a Tcl/SDC line without its comment.
fn code_of(line: &str) -> &str {
    let t = line.trim_start();
    if t.starts_with('#') {
        return "";
    }
    match line.find(";#").or_else(|| line.find(" #")) {
        Some(i) => &line[..i],
        None => line,
    }
}

/// The values an SDC file sets, by the spec's field name; an SDC command this test does not know
/// is an error (its values would escape the spec).
fn sdc_values(name: &str, text: &str) -> Result<BTreeMap<&'static str, Vec<f64>>, String> {
    let mut out: BTreeMap<&'static str, Vec<f64>> = BTreeMap::new();
    for (n, line) in text.lines().enumerate() {
        let toks: Vec<&str> = code_of(line).split_whitespace().collect();
        let Some(&cmd) = toks.first() else { continue };
        let first_number = || toks[1..].iter().find_map(|t| t.parse::<f64>().ok());
        let (field, v) = match cmd {
            "create_clock" => {
                let i = toks.iter().position(|t| *t == "-period").ok_or(format!("{name}:{}: create_clock without -period", n + 1))?;
                ("clock_period_ns", toks.get(i + 1).and_then(|t| t.parse::<f64>().ok()))
            }
            "set_input_transition" => ("input_transition_ns", first_number()),
            "set_input_delay" => ("input_delay_ns", first_number()),
            "set_output_delay" => ("output_delay_ns", first_number()),
            "set_load" => ("output_load_pf", first_number()),
            "set_propagated_clock" => continue,
            "set_timing_derate" => ("timing_derates", Some(1.0)),
            other => return Err(format!("{name}:{}: SDC command '{other}' is not held to spec/limits.toml", n + 1)),
        };
        let v = v.ok_or(format!("{name}:{}: no value in '{}'", n + 1, line.trim()))?;
        out.entry(field).or_default().push(v);
    }
    Ok(out)
}

const SDC_FIELDS: [&str; 5] = ["clock_period_ns", "input_transition_ns", "input_delay_ns", "output_delay_ns", "output_load_pf"];

/// An SDC file against its `[sdc.<stem>]` table: every value it sets is the spec's, and it sets
/// every one the spec names.
fn check_sdc(key: &str, spec: &toml::Table, sdc_text: &str) -> Vec<String> {
    let got = match sdc_values(key, sdc_text) {
        Ok(g) => g,
        Err(e) => return vec![e],
    };
    let mut bad = Vec::new();
    for f in SDC_FIELDS {
        let Some(want) = spec.get(f).and_then(as_f64) else {
            bad.push(format!("sdc.{key}: no `{f}`"));
            continue;
        };
        match got.get(f) {
            None => bad.push(format!("sdc.{key}: the file sets no {f}")),
            Some(vs) => {
                for v in vs {
                    if !same(*v, want) {
                        bad.push(format!("sdc.{key}: {f} is {v} in the file, {want} in the spec"));
                    }
                }
            }
        }
    }
    if let Some(d) = got.get("timing_derates") {
        bad.push(format!("sdc.{key}: {} set_timing_derate in the file (see derate.timing_derates)", d.len()));
    }
    bad
}

/// Every `[sdc.*]` entry against its file, and every SDC file of tests/cases against the spec.
fn check_sdcs(limits: &Value, sdc_files: &BTreeMap<String, String>, read_file: impl Fn(&str) -> Result<String, String>) -> Vec<String> {
    let mut bad = Vec::new();
    let entries = limits.get("sdc").and_then(Value::as_table).cloned().unwrap_or_default();
    for (key, v) in &entries {
        let Some(t) = v.as_table() else {
            bad.push(format!("sdc.{key}: not a table"));
            continue;
        };
        let Some(file) = str_field(t, "file") else {
            bad.push(format!("sdc.{key}: no `file`"));
            continue;
        };
        if Path::new(file).file_stem().and_then(|s| s.to_str()) != Some(key.as_str()) {
            bad.push(format!("sdc.{key}: file {file} is not named {key}.sdc"));
        }
        if str_field(t, "reason").is_none_or(str::is_empty) {
            bad.push(format!("sdc.{key}: no `reason`"));
        }
        match read_file(file) {
            Ok(text) => bad.extend(check_sdc(key, t, &text)),
            Err(e) => bad.push(format!("sdc.{key}: {e}")),
        }
    }
    for (stem, path) in sdc_files {
        if !entries.contains_key(stem) {
            bad.push(format!("{path}: no [sdc.{stem}] entry in spec/limits.toml"));
        }
    }
    bad
}

/// The SDC files under tests/cases: stem -> path relative to the repository.
fn case_sdc_files() -> BTreeMap<String, String> {
    let mut out = BTreeMap::new();
    for e in std::fs::read_dir(repo().join("tests/cases")).unwrap() {
        let p = e.unwrap().path();
        if p.extension().is_some_and(|x| x == "sdc") {
            let stem = p.file_stem().unwrap().to_string_lossy().to_string();
            out.insert(stem.clone(), format!("tests/cases/{stem}.sdc"));
        }
    }
    out
}

// ---------------------------------------------------------------------------------------------
// derates and RC corners

/// `set_timing_derate` lines of named texts (name -> text), outside comments: "name:line".
fn timing_derates(files: &[(String, String)]) -> Vec<String> {
    let mut out = Vec::new();
    for (name, text) in files {
        for (n, l) in text.lines().enumerate() {
            if code_of(l).contains("set_timing_derate") {
                out.push(format!("{name}:{}", n + 1));
            }
        }
    }
    out
}

/// The files whose timing derates count: tcl/*.tcl, yosys/*, tests/cases/*.sdc.
fn derate_files() -> Vec<(String, String)> {
    let mut out = Vec::new();
    for (dir, ext) in [("tcl", Some("tcl")), ("yosys", None), ("tests/cases", Some("sdc"))] {
        let mut ps: Vec<PathBuf> = std::fs::read_dir(repo().join(dir)).unwrap().map(|e| e.unwrap().path()).collect();
        ps.sort();
        for p in ps {
            if !p.is_file() || ext.is_some_and(|x| p.extension().is_none_or(|e| e != x)) {
                continue;
            }
            let rel = format!("{dir}/{}", p.file_name().unwrap().to_string_lossy());
            out.push((rel, std::fs::read_to_string(&p).unwrap()));
        }
    }
    out
}

/// `slew_derate_from_library` of a Liberty text (its first, the library-level one).
fn slew_derate_of(lib: &str) -> Option<f64> {
    lib.lines().find_map(|l| {
        let (k, v) = l.split_once(':')?;
        (k.trim() == "slew_derate_from_library").then(|| v.trim().trim_end_matches(';').trim().parse().ok())?
    })
}

/// The basename of the RC rule file a flow platform's config.mk names (`RCX_RULES`).
fn rcx_rules_of(config_mk: &str) -> Result<String, String> {
    let mut found = Vec::new();
    for l in config_mk.lines() {
        let code = code_of(l).trim();
        let code = code.strip_prefix("export ").unwrap_or(code).trim();
        if let Some(rest) = code.strip_prefix("RCX_RULES") {
            let rest = rest.trim_start();
            let rhs = rest.strip_prefix("?=").or_else(|| rest.strip_prefix(":=")).or_else(|| rest.strip_prefix('='));
            if let Some(rhs) = rhs {
                found.push(rhs.trim().rsplit('/').next().unwrap_or("").to_string());
            }
        }
    }
    match found.as_slice() {
        [one] => Ok(one.clone()),
        [] => Err("config.mk sets no RCX_RULES".into()),
        many => Err(format!("config.mk sets RCX_RULES {} times: {many:?}", many.len())),
    }
}

/// The process corners the tool accepts, as its own refusal lists them.
fn accepted_corners() -> Vec<String> {
    let e = zetherm::point::ProcessCorner::parse("no-such-corner").unwrap_err().to_string();
    let list = e.rsplit("has ").next().expect("the refusal lists the corners");
    list.split(',').map(|s| s.trim().to_string()).filter(|s| !s.is_empty()).collect()
}

/// `[rc_corners]` against the accepted corners, the platform's files and its config.mk.
fn check_rc_corners(limits: &Value, corners: &[String], config_mk: &str, exists: impl Fn(&str) -> bool) -> Vec<String> {
    let mut bad = Vec::new();
    let Some(rc) = limits.get("rc_corners").and_then(Value::as_table) else {
        return vec!["no [rc_corners]".into()];
    };
    let nominal = match rcx_rules_of(config_mk) {
        Ok(n) => Some(n),
        Err(e) => {
            bad.push(e);
            None
        }
    };
    for c in corners {
        if !rc.contains_key(c) {
            bad.push(format!("rc_corners: no entry for process corner {c}"));
        }
    }
    for (c, v) in rc {
        if !corners.contains(c) {
            bad.push(format!("rc_corners.{c}: not a process corner the tool accepts ({corners:?})"));
        }
        let Some(file) = v.as_str() else {
            bad.push(format!("rc_corners.{c}: not a file name"));
            continue;
        };
        if !exists(file) {
            bad.push(format!("rc_corners.{c}: {file} is not in {}", flow_platform().display()));
        }
        if let Some(n) = &nominal
            && file != n
        {
            bad.push(format!("rc_corners.{c}: {file}, but the flow's RCX_RULES is {n}"));
        }
    }
    bad
}

fn fail_on(what: &str, bad: &[String]) {
    assert!(bad.is_empty(), "{what}:\n  {}", bad.join("\n  "));
}

fn limits_value() -> Value {
    toml::from_str(zetherm::spec::LIMITS_TOML).expect("spec/limits.toml parses")
}

// ---------------------------------------------------------------------------------------------
// the project's spec

#[test]
fn the_spec_parses_into_the_limits_the_code_reads() {
    zetherm::spec::parse(zetherm::spec::LIMITS_TOML).unwrap();
    assert!(limits_of(&limits_value()).len() >= 30, "the walk finds every limit");
}

#[test]
fn every_limit_writes_its_value_and_is_quoted_from_its_source() {
    let src = Sources::project();
    fail_on("spec/limits.toml against its sources", &check_limits(zetherm::spec::LIMITS_TOML, &src));
}

#[test]
fn the_sdc_files_hold_the_spec_values() {
    let bad = check_sdcs(&limits_value(), &case_sdc_files(), |f| read(&repo().join(f), f));
    fail_on("SDC files against [sdc.*]", &bad);
}

#[test]
fn no_timing_derate_and_the_slew_derate_of_the_spec() {
    let l = zetherm::spec::limits();
    let found = timing_derates(&derate_files());
    assert!(
        same(found.len() as f64, l.derate.timing_derates.value),
        "{} set_timing_derate where derate.timing_derates says {} ({}): {}",
        found.len(),
        l.derate.timing_derates.value,
        l.derate.timing_derates.text,
        found.join(", ")
    );
    let want = l.derate.slew_derate_from_library.value;
    let kit = read(&kit_lib_path(), "the kit's typical Liberty").unwrap();
    assert_eq!(slew_derate_of(&header_of(&kit)), Some(want), "slew_derate_from_library of {}", kit_lib_path().display());
    let sample = std::fs::read_to_string(repo().join(SAMPLE)).unwrap();
    assert_eq!(slew_derate_of(&sample), Some(want), "slew_derate_from_library of {SAMPLE}");
}

#[test]
fn every_process_corner_is_timed_with_the_flows_rc_rules() {
    let corners = accepted_corners();
    assert_eq!(corners, ["tt", "ss", "ff", "sf", "fs"], "the corners ProcessCorner accepts");
    for c in &corners {
        assert_eq!(zetherm::point::ProcessCorner::parse(c).unwrap().name(), c);
    }
    let plat = flow_platform();
    let config = read(&plat.join("config.mk"), "the flow platform's config.mk ($FLOW_HOME, default /opt/orfs/flow)").unwrap();
    let bad = check_rc_corners(&limits_value(), &corners, &config, |f| plat.join(f).is_file());
    fail_on("[rc_corners]", &bad);
}

// ---------------------------------------------------------------------------------------------
// the checks themselves, just past and just inside

const SPECIFICATION: &str = "> Values agree: median error at most 10% (extracted netlists) or 25% (plain)\n> against\n  the kit.";

fn fake_sources() -> Sources {
    Sources {
        specification: Ok(SPECIFICATION.into()),
        readme: Ok("Accepted points: supplies 0.35 V to 1.65 V.".into()),
        kit_header: Ok("library (x) {\n  slew_derate_from_library : 1;\n".into()),
    }
}

const SPECIFICATION_LIMIT: &str = r#"
[compare.kit_median_plain]
value = 0.25
text = "25%"
source = "specification"
quote = "median error at most 10% (extracted netlists) or 25% (plain)"
"#;

#[test]
fn text_values_in_their_units() {
    for (key, text, want) in [
        ("a", "25%", 0.25),
        ("a_v", "25 mV", 0.025),
        ("a_ps", "1 ps", 1.0),
        ("a", "60 minutes", 60.0),
        ("a", "0.35 V", 0.35),
        ("a", "-55 C", -55.0),
        ("a", "-40", -40.0),
        ("a", "2 cores", 2.0),
        ("a", "twice", 2.0),
        ("a", "none", 0.0),
        ("a", "fixed seeds", 0.0),
        ("a", "no error or warning", 0.0),
    ] {
        assert!(same(text_value(key, text).unwrap(), want), "{text}");
    }
    assert!(text_value("a", "1 ps").is_err(), "ps on a key not saying _ps");
    assert!(text_value("a", "3 furlongs").is_err());
    assert!(text_value("a", "several").is_err());
}

#[test]
fn within_limit_spec_value_agrees_with_text() {
    fail_on("inline", &check_limits(SPECIFICATION_LIMIT, &fake_sources()));
    let own = "[a.b]\nvalue = 0.025\ntext = \"25 mV\"\nreason = \"measured\"\n";
    fail_on("inline", &check_limits(own, &fake_sources()));
}

#[test]
fn past_limit_spec_value_disagrees_with_text() {
    for variant in [SPECIFICATION_LIMIT.replace("value = 0.25", "value = 0.2501"), "[a.b]\nvalue = 0.25\ntext = \"25 mV\"\nreason = \"r\"\n".into()] {
        let bad = check_limits(&variant, &fake_sources());
        assert!(bad.iter().any(|b| b.contains("disagrees with its text")), "{bad:?}");
    }
    let bad = check_limits("[a.b]\nvalue = 0.25\ntext = \"24%\"\nreason = \"r\"\n", &fake_sources());
    assert!(bad.len() == 1 && bad[0].starts_with("a.b:"), "names the key: {bad:?}");
}

#[test]
fn past_limit_spec_quote_not_in_the_specification() {
    let variant = SPECIFICATION_LIMIT.replace("or 25% (plain)", "or 26% (plain)").replace("\"25%\"", "\"26%\"").replace("0.25", "0.26");
    let bad = check_limits(&variant, &fake_sources());
    assert_eq!(bad.len(), 1, "{bad:?}");
    assert!(bad[0].contains("is not in the specification"), "{bad:?}");
}

#[test]
fn past_limit_spec_specification_missing_fails_saying_where() {
    let mut src = fake_sources();
    src.specification = read(Path::new("/nonexistent/shared/reference/requirements.md"), "the specification");
    let bad = check_limits(SPECIFICATION_LIMIT, &src);
    assert!(bad.len() == 1 && bad[0].contains("/nonexistent/shared/reference/requirements.md"), "{bad:?}");
}

#[test]
fn past_limit_spec_text_not_in_quote() {
    // 5% is not in "... 25% (plain)": a token match, not a substring
    let variant = SPECIFICATION_LIMIT.replace("text = \"25%\"", "text = \"5%\"").replace("value = 0.25", "value = 0.05");
    let bad = check_limits(&variant, &fake_sources());
    assert!(bad.len() == 1 && bad[0].contains("is not in its quote"), "{bad:?}");
}

#[test]
fn past_limit_spec_readme_and_kit_quotes_not_found() {
    let readme = "[p.v]\nvalue = 0.35\ntext = \"0.35 V\"\nsource = \"README.md\"\nquote = \"supplies 0.35 V to 1.8 V\"\n";
    assert!(check_limits(readme, &fake_sources()).iter().any(|b| b.contains("not in README.md")));
    let ok = readme.replace("1.8 V", "1.65 V");
    fail_on("inline", &check_limits(&ok, &fake_sources()));
    let kit = "[d.s]\nvalue = 1\ntext = \"1\"\nsource = \"kit\"\nquote = \"slew_derate_from_library : 1;\"\n";
    fail_on("inline", &check_limits(kit, &fake_sources()));
    let mut src = fake_sources();
    src.kit_header = Ok("library (x) {\n  slew_derate_from_library : 0.5;\n".into());
    assert!(check_limits(kit, &src).iter().any(|b| b.contains("not in the kit's header")));
}

#[test]
fn past_limit_spec_no_source_and_no_reason() {
    for variant in [
        "[a.b]\nvalue = 2\ntext = \"2\"\n",
        "[a.b]\nvalue = 2\ntext = \"2\"\nreason = \"  \"\n",
        "[a.b]\nvalue = 2\ntext = \"2\"\nsource = \"specification\"\n",
        "[a.b]\nvalue = 2\ntext = \"2\"\nquote = \"2\"\n",
        "[a.b]\nvalue = 2\ntext = \"2\"\nsource = \"a friend\"\nquote = \"2\"\n",
    ] {
        assert_eq!(check_limits(variant, &fake_sources()).len(), 1, "{variant}");
    }
    fail_on("inline", &check_limits("[a.b]\nvalue = 2\ntext = \"2 cores\"\nsource = \"issue 13\"\nquote = \"on 2 cores\"\n", &fake_sources()));
}

const SDC: &str = "# c\ncreate_clock -name clk -period 4.0 [get_ports clk]\nset_propagated_clock [get_clocks clk]\nset_input_transition 0.05 [all_inputs]\nset_input_delay 0.5 -clock clk [get_ports a]\nset_output_delay 0.5 -clock clk [all_outputs]\nset_load 0.005 [all_outputs]\n";
const SDC_SPEC: &str = "[sdc.x]\nfile = \"tests/cases/x.sdc\"\nclock_period_ns = 4.0\ninput_transition_ns = 0.05\ninput_delay_ns = 0.5\noutput_delay_ns = 0.5\noutput_load_pf = 0.005\nreason = \"r\"\n";

fn sdc_check(spec: &str, sdc: &str, files: &[&str]) -> Vec<String> {
    let v: Value = toml::from_str(spec).unwrap();
    let files = files.iter().map(|s| (s.to_string(), format!("tests/cases/{s}.sdc"))).collect();
    check_sdcs(&v, &files, |_| Ok(sdc.to_string()))
}

#[test]
fn within_limit_spec_sdc_values_agree() {
    fail_on("inline", &sdc_check(SDC_SPEC, SDC, &["x"]));
}

#[test]
fn past_limit_spec_sdc_value_differs() {
    for (from, to) in [("-period 4.0", "-period 4.001"), ("transition 0.05", "transition 0.051"), ("set_load 0.005", "set_load 0.0051"), ("set_input_delay 0.5", "set_input_delay 0.6")] {
        let bad = sdc_check(SDC_SPEC, &SDC.replace(from, to), &["x"]);
        assert_eq!(bad.len(), 1, "{to}: {bad:?}");
    }
    let bad = sdc_check(&SDC_SPEC.replace("output_delay_ns = 0.5", "output_delay_ns = 0.4"), SDC, &["x"]);
    assert_eq!(bad.len(), 1, "{bad:?}");
    let bad = sdc_check(SDC_SPEC, &format!("{SDC}set_clock_uncertainty 0.1 [get_clocks clk]\n"), &["x"]);
    assert!(bad.len() == 1 && bad[0].contains("set_clock_uncertainty"), "an SDC value the spec does not hold: {bad:?}");
    let bad = sdc_check(SDC_SPEC, &SDC.replace("set_load 0.005 [all_outputs]\n", ""), &["x"]);
    assert!(bad.len() == 1 && bad[0].contains("sets no output_load_pf"), "{bad:?}");
}

#[test]
fn past_limit_spec_sdc_file_without_entry() {
    let bad = sdc_check(SDC_SPEC, SDC, &["x", "y"]);
    assert!(bad.len() == 1 && bad[0].contains("no [sdc.y] entry"), "{bad:?}");
}

#[test]
fn past_limit_spec_timing_derate_present() {
    let files = vec![("tcl/a.tcl".to_string(), "# set_timing_derate -late 1.05 (a comment)\nread_sdc x\n".to_string())];
    assert!(timing_derates(&files).is_empty());
    let files = vec![("tcl/a.tcl".to_string(), "read_sdc x\nset_timing_derate -late 1.05\n".to_string())];
    assert_eq!(timing_derates(&files), ["tcl/a.tcl:2"]);
    let bad = sdc_check(SDC_SPEC, &format!("{SDC}set_timing_derate -early 0.95\n"), &["x"]);
    assert!(bad.iter().any(|b| b.contains("set_timing_derate")), "{bad:?}");
}

#[test]
fn past_limit_spec_slew_derate_differs() {
    assert_eq!(slew_derate_of("library (x) {\n  slew_derate_from_library : 0.5;\n"), Some(0.5));
    assert_ne!(slew_derate_of("library (x) {\n  slew_derate_from_library : 0.5;\n"), Some(zetherm::spec::limits().derate.slew_derate_from_library.value));
}

#[test]
fn past_limit_spec_rc_corner_rule_differs() {
    let corners: Vec<String> = ["tt", "ss"].iter().map(|s| s.to_string()).collect();
    let cfg = "# OpenRCX\nexport RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules\n";
    let exists = |f: &str| f == "rcx_patterns.rules" || f == "other.rules";
    let ok: Value = toml::from_str("[rc_corners]\ntt = \"rcx_patterns.rules\"\nss = \"rcx_patterns.rules\"\n").unwrap();
    fail_on("inline", &check_rc_corners(&ok, &corners, cfg, exists));
    let other: Value = toml::from_str("[rc_corners]\ntt = \"rcx_patterns.rules\"\nss = \"other.rules\"\n").unwrap();
    let bad = check_rc_corners(&other, &corners, cfg, exists);
    assert!(bad.len() == 1 && bad[0].starts_with("rc_corners.ss"), "{bad:?}");
    let missing: Value = toml::from_str("[rc_corners]\ntt = \"rcx_patterns.rules\"\n").unwrap();
    assert_eq!(check_rc_corners(&missing, &corners, cfg, exists).len(), 1);
    let absent: Value = toml::from_str("[rc_corners]\ntt = \"rcx_patterns.rules\"\nss = \"rcx_patterns.rules\"\n").unwrap();
    assert_eq!(check_rc_corners(&absent, &corners, cfg, |_| false).len(), 2);
    assert!(rcx_rules_of("RCX_RULES = a\nRCX_RULES = b\n").is_err());
}

#[test]
fn tokens_are_whole() {
    assert!(contains_token("at most 10% or 25% (plain)", "25%"));
    assert!(!contains_token("at most 10% or 25% (plain)", "5%"));
    assert!(contains_token("outside -40 to 125 C", "-40"));
    assert!(!contains_token("outside -40 to 125 C", "40"));
    assert!(!contains_token("outside -40 to 125 C", "25 C"));
    assert!(contains_token("slew_derate_from_library : 1;", "1"));
    assert!(!contains_token("1.65 V", "1.6"));
    assert!(contains_token("CI 60 minutes on 2 cores", "2 cores"));
}

/// Issue 15's words: "OpenSTA `report_power` of tests/cases/scan_regs.v with a fixed activity
/// against an ngspice run of the same vectors, within 10%".
const ISSUE_15: &str = "within 10%";

#[test]
fn playback_power_total_is_issue_15s_ten_percent() {
    let l = &zetherm::spec::limits().playback.power_total;
    assert!(same(l.value, text_value("playback.power_total", ISSUE_15.trim_start_matches("within ")).unwrap()), "{} against issue 15's 10%", l.value);
    assert_eq!((l.text.as_str(), l.source.as_deref()), ("10%", Some("issue 15")));
    let q = normalise(l.quote.as_deref().unwrap_or(""));
    assert!(q.contains("report_power") && q.ends_with(ISSUE_15), "the quote is issue 15's words: {q}");
    // the gate reads this value
    assert!(same(zetherm::validate::power_playback::power_limit(), l.value));
}

#[test]
fn past_limit_spec_power_total_differs_from_issue_15() {
    let v = limits_value();
    let entry = v["playback"]["power_total"].as_table().unwrap();
    let text = |value: f64| {
        let mut t = entry.clone();
        t.insert("value".into(), Value::Float(value));
        let mut outer = toml::Table::new();
        outer.insert("power_total".into(), Value::Table(t));
        let mut doc = toml::Table::new();
        doc.insert("playback".into(), Value::Table(outer));
        toml::to_string(&doc).unwrap()
    };
    fail_on("inline", &check_limits(&text(0.10), &fake_sources()));
    for wrong in [0.11, 0.09] {
        let bad = check_limits(&text(wrong), &fake_sources());
        assert!(bad.len() == 1 && bad[0].contains("disagrees with its text"), "{wrong}: {bad:?}");
    }
}
