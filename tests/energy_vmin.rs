//! The Vmin root finder on synthetic energy curves with a known minimum.

use zetherm::energy::model::EnergyModel;
use zetherm::energy::root::brent;

/// E(V) = V^2 + b / V has its minimum at V = (b/2)^(1/3).
#[test]
fn brent_finds_the_minimum_of_a_synthetic_energy_curve() {
    let b = 0.016;
    let de = |v: f64| 2.0 * v - b / (v * v);
    let r = brent(de, 0.05, 1.2, 1e-9, 100).unwrap();
    assert!((r.root - (b / 2.0f64).cbrt()).abs() < 1e-8, "{r:?}");
    assert!(r.evaluations < 40);
}

/// The model's minimum satisfies the paper's transcendental condition K e^-x (x - 2) = 2 and
/// is a minimum of E: energy is higher 5 mV either side.
#[test]
fn model_vmin_is_the_energy_minimum() {
    let m = EnergyModel::chain(50.0, 1.0, 5.5e-15, 1.36, 1.48, 25.0);
    let r = m.vmin().unwrap().expect("a minimum");
    let x = r.root / (m.m * m.vt);
    assert!((m.k * (-x).exp() * (x - 2.0) - 2.0).abs() < 1e-6, "x = {x}");
    assert!(m.energy(r.root) < m.energy(r.root - 0.005));
    assert!(m.energy(r.root) < m.energy(r.root + 0.005));
    // a dense scan agrees with the root to its resolution
    let scan = (0..20000).map(|i| 0.1 + i as f64 * 1e-5).min_by(|a, b| m.energy(*a).total_cmp(&m.energy(*b))).unwrap();
    assert!((scan - r.root).abs() < 2e-5, "scan {scan} root {}", r.root);
}

/// Lower activity raises Vmin (The limit of dynamic voltage scaling (Zhai et al.), Sec. III.A, Fig. 6).
#[test]
fn lower_activity_raises_vmin() {
    let v: Vec<f64> = [1.0, 0.1, 0.01]
        .iter()
        .map(|&a| EnergyModel::chain(50.0, a, 5.5e-15, 1.36, 1.48, 25.0).vmin().unwrap().unwrap().root)
        .collect();
    assert!(v[0] < v[1] && v[1] < v[2], "{v:?}");
}
