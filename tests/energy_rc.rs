//! The energy integral (gear, step halving, as the chain deck does it) against the closed-form
//! energy of a ramp charging C through R.

use zetherm::energy::integral::{rc_ramp_energy, rc_ramp_energy_spice};

#[test]
fn rc_ramp_energy_matches_the_closed_form() {
    let kit = zetherm::kit::Kit::from_env().expect("the kit must be installed for the test suite");
    let cache = tempfile::tempdir().unwrap();
    // tau = 10 ps, ramp one tau: neither a step nor adiabatic
    let (r, c, v, tr) = (10e3, 1e-15, 0.8, 10e-12);
    let (e, e_coarser, steps) = rc_ramp_energy_spice(&kit, cache.path(), r, c, v, tr).unwrap();
    let exact = rc_ramp_energy(r, c, v, tr);
    assert!(((e - e_coarser) / e).abs() < 1e-3, "not converged: {e} vs {e_coarser}");
    assert!(steps >= 2000.0);
    eprintln!("RC: SPICE {e:e} J (coarser step {e_coarser:e} J, window/{steps}), closed form {exact:e} J, error {:.2e}", e / exact - 1.0);
    // within twice the halving criterion of the exact value
    assert!((e / exact - 1.0).abs() < 2e-3, "SPICE {e:e} J, closed form {exact:e} J");
}
