//! The foundation slice end to end on the real kit: header parsing, deck rendering against a
//! golden deck, a failing measurement becoming a named error, and a small characterisation
//! whose Liberty OpenSTA and Yosys read and whose second run simulates nothing.

use std::path::{Path, PathBuf};

use zetherm::cell::CellSpec;
use zetherm::characterize::{self, Axes, Faults, Setup};
use zetherm::deck::DeckPoint;
use zetherm::deck::stimulus::{DeckScope, render_delay_deck};
use zetherm::kit::Kit;
use zetherm::kit::header::LibertyHeader;
use zetherm::kit::liberty_tree::parse_file;
use zetherm::measure::{Context, parse_rows};
use zetherm::point::{OperatingPoint, ProcessCorner};
use zetherm::sim::{DeckJob, run_decks};

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases")
}

fn header() -> LibertyHeader {
    let kit = Kit::from_env().expect("the IHP kit under $PDK_ROOT");
    LibertyHeader::from_library(&parse_file(&kit.typical_liberty()).unwrap()).unwrap()
}

#[test]
fn kit_header_is_parsed_from_the_real_liberty() {
    let h = header();
    let t = &h.thresholds;
    assert_eq!((t.input_rise, t.input_fall, t.output_rise, t.output_fall), (50.0, 50.0, 50.0, 50.0));
    assert_eq!((t.slew_lower_rise, t.slew_upper_rise, t.slew_lower_fall, t.slew_upper_fall), (20.0, 80.0, 20.0, 80.0));
    assert_eq!(t.slew_derate, 1.0);
    assert_eq!(h.units.time_s, 1e-9);
    assert_eq!(h.units.cap_f, 1e-12);
    assert_eq!(h.units.leakage_power_w, 1e-12);
    assert!((h.units.energy_j() - 1e-12).abs() < 1e-24);
    let d = h.delay_template().unwrap();
    assert_eq!(d.indices[0], vec![0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]);
    assert_eq!(d.indices[1], vec![0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]);
    assert_eq!(h.constraint_template().unwrap().indices[0].len(), 4);
}

fn small_scope_deck(spec: &CellSpec, stimulus: &str, netlist: &str) -> String {
    let h = header();
    let ports = vec!["Q", "CLK", "D", "RESET_B", "VDD", "VSS"].into_iter().map(String::from).collect::<Vec<_>>();
    let pts = [DeckPoint { vdd: 1.2, temp: 25.0, slew_scale: 1.0, guess_delay: 5e-11 }];
    let scope = DeckScope {
        cell: spec,
        ports: &ports,
        corner: ProcessCorner::Tt,
        cell_netlist: netlist,
        header: &h,
        points: &pts,
        slews: &[18.6e-12, 2.5074e-9],
        loads: &[1e-15, 300e-15],
    };
    render_delay_deck(&scope, spec.stimulus(stimulus).unwrap()).unwrap()
}

#[test]
fn rendered_deck_matches_the_golden_deck() {
    let spec = CellSpec::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/sg13g2_dfrbpq_1.toml")).unwrap();
    let deck = small_scope_deck(&spec, "clk_q_fall", "sg13g2_stdcell.spice");
    let golden = cases().join("golden_dfrbpq_1_clk_q_fall.sp");
    if std::env::var_os("ZETHERM_UPDATE_GOLDEN").is_some() {
        std::fs::write(&golden, &deck).unwrap();
    }
    let want = std::fs::read_to_string(&golden).expect("golden deck (regenerate with ZETHERM_UPDATE_GOLDEN=1)");
    if deck != want {
        let line = deck.lines().zip(want.lines()).position(|(a, b)| a != b).unwrap_or(deck.lines().count().min(want.lines().count()));
        panic!(
            "deck differs from {} at line {}:\n  got:  {}\n  want: {}",
            golden.display(),
            line + 1,
            deck.lines().nth(line).unwrap_or("<end>"),
            want.lines().nth(line).unwrap_or("<end>")
        );
    }
}

#[test]
fn a_failed_measurement_is_an_error_naming_cell_arc_point_and_deck() {
    let kit = Kit::from_env().unwrap();
    let spec = CellSpec::load(&cases().join("dfrbpq_1_wrong_expectation.toml")).unwrap();
    let text = small_scope_deck(&spec, "clk_q_rise_never", &kit.stdcell_spice().display().to_string());
    let inputs = zetherm::sim::DeckInputs::new(kit.model_files().unwrap()).unwrap();
    let cache = tempfile::tempdir().unwrap();
    let job = DeckJob { label: "wrong expectation".into(), key: inputs.key(&text), text, expected_points: 4 };
    let (outs, _) = run_decks(&kit, cache.path(), &[job], 1, "test").unwrap();
    let deck = outs[0].deck_path();
    let p = |_: usize| "tt 1.2 V 25 C".to_string();
    let e = |_: usize, i: usize| format!("entry {i}");
    let ctx = Context { cell: "sg13g2_dfrbpq_1", arc: "clk_q_rise_never", deck: &deck, point: &p, entry: &e };
    let err = parse_rows(&outs[0].results, 3, 1, 4, 2, 3, &ctx).unwrap_err().to_string();
    for want in ["sg13g2_dfrbpq_1", "clk_q_rise_never", "tt 1.2 V 25 C", &deck.display().to_string()] {
        assert!(err.contains(want), "error '{err}' lacks '{want}'");
    }
}

#[test]
fn small_characterisation_is_read_by_sta_and_yosys_and_cached() {
    let out = tempfile::tempdir().unwrap();
    let cache = tempfile::tempdir().unwrap();
    let opts = characterize::Options {
        cells: vec!["sg13g2_dfrbpq_1".into()],
        // a reduced description of the flop (CLK->Q, one setup search, capacitance, two
        // leakage states) keeps this test to seconds
        cell_dir: Some(cases().join("cells_small")),
        process_per_point: false,
        delay_only: false,
        constraints_only: false,
        points: vec![OperatingPoint::new(ProcessCorner::Tt, 1.2, 25.0).unwrap()],
        out: out.path().to_path_buf(),
        jobs: 4,
        cache: cache.path().to_path_buf(),
        netlist: None,
        faults: Faults::default(),
        axes: Some(Axes { slews: vec![18.6e-12, 0.6408e-9], loads: vec![1e-15, 0.108e-12], constraint_slews: vec![18.6e-12, 1.263e-9] }),
        sample_axes: None,
        pushout: 0.1,
    };
    let t0 = std::time::Instant::now();
    let first = characterize::run(&opts).unwrap();
    let t_first = t0.elapsed().as_secs_f64();
    let lib = &first.libraries[0];
    assert_eq!(lib.file_name().unwrap(), "sg13g2_zetherm_tt_1p20V_25C.lib");
    zetherm::validate::tools::tools_read(&first.libraries).unwrap();

    // CLK->Q rise at the smallest slew and load: the kit says 0.1563 ns; a plain netlist is
    // a few percent fast (measured 0.1466 ns), so 20% either way catches a broken deck.
    let ours = zetherm::liberty::read::read_library(lib).unwrap();
    let cell = ours.cell("sg13g2_dfrbpq_1").unwrap();
    let (_, t) = cell.arcs().find(|(p, t)| p.name == "Q" && t.timing_type == "rising_edge").unwrap();
    let v = t.table("cell_rise").unwrap().values[0][0];
    assert!((v - 0.1563).abs() / 0.1563 < 0.2, "CLK->Q rise {v} ns");
    // delay grows with load at every slew
    for tab in ["cell_rise", "cell_fall"] {
        for row in &t.table(tab).unwrap().values {
            assert!(row[1] > row[0], "{tab} does not rise with load: {row:?}");
        }
    }
    let clk = cell.pin("CLK").unwrap().capacitance.unwrap();
    assert!(clk > 0.001 && clk < 0.01, "CLK capacitance {clk} pF");

    let t1 = std::time::Instant::now();
    let second = characterize::run(&opts).unwrap();
    let t_second = t1.elapsed().as_secs_f64();
    assert_eq!(second.stats.decks_run, 0, "second identical run started ngspice");
    assert!(t_second < t_first / 20.0, "cached run {t_second:.2} s vs first {t_first:.2} s");
    let _ = Setup::new(None).unwrap();
}

/// ngspice reads `compose t values -40 -40 0` as (-80, 0): every deck list must keep negative
/// temperatures apart. Renders a deck for two points at -40 C and reads its list back in ngspice.
#[test]
fn negative_temperatures_survive_the_deck_lists() {
    let h = header();
    let spec = CellSpec::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/sg13g2_dfrbpq_1.toml")).unwrap();
    let ports = vec!["Q", "CLK", "D", "RESET_B", "VDD", "VSS"].into_iter().map(String::from).collect::<Vec<_>>();
    let pts = [
        DeckPoint { vdd: 1.32, temp: -40.0, slew_scale: 1.0, guess_delay: 5e-11 },
        DeckPoint { vdd: 1.65, temp: -40.0, slew_scale: 1.0, guess_delay: 5e-11 },
    ];
    let scope = DeckScope {
        cell: &spec,
        ports: &ports,
        corner: ProcessCorner::Ff,
        cell_netlist: "x.spice",
        header: &h,
        points: &pts,
        slews: &[18.6e-12],
        loads: &[1e-15],
    };
    let deck = render_delay_deck(&scope, spec.stimulus("clk_q_rise").unwrap()).unwrap();
    let line = deck.lines().find(|l| l.starts_with("compose tlist")).unwrap().to_string();
    let d = tempfile::tempdir().unwrap();
    let f = d.path().join("t.sp");
    std::fs::write(&f, format!("* list\n.control\n{line}\necho \"T $&tlist\"\n.endc\n.end\n")).unwrap();
    let out = std::process::Command::new("ngspice").arg("-b").arg(&f).current_dir(d.path()).output().unwrap();
    let text = String::from_utf8_lossy(&out.stdout);
    let got = text.lines().map(|l| l.replace('"', "")).find(|l| l.starts_with("T ")).unwrap_or_default().trim().to_string();
    assert_eq!(got, "T -40 -40 0", "deck line `{line}` read back as `{got}`");
}
