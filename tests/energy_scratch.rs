use zetherm::energy::*;
#[test]
#[ignore]
fn scratch() {
    let kit = zetherm::kit::Kit::from_env().unwrap();
    let cfg = RunConfig { kit, corner: zetherm::point::ProcessCorner::Tt, temps: vec![25.0], out: "/tmp/eo".into(), cache: "/tmp/ecache".into(), jobs: 2, quick: true };
    let t = ffbank::render_bank_deck(&cfg, &ffbank::BankOptions::default(), &[(0.2, 25.0), (1.2, 25.0)]).unwrap();
    std::fs::write("/tmp/ep/ff.sp", t).unwrap();
}
