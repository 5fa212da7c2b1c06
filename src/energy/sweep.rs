//! The minimum of a SPICE sweep: the lowest point, refined by the vertex of a least-squares
//! parabola through the points within a window around it.

use anyhow::{Result, bail};

use super::fit::parabola_vertex;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SweepMin {
    /// the vertex (V)
    pub vmin: f64,
    /// the lowest simulated point (V, E)
    pub lowest: (f64, f64),
    /// points the parabola went through
    pub points: usize,
}

/// The supply of lowest energy among `points` (V, E): the lowest point must be an interior
/// one, and the parabola's vertex must lie within the window around it.
pub fn sweep_minimum(points: &[(f64, f64)], half_window: f64) -> Result<SweepMin> {
    let mut p = points.to_vec();
    p.sort_by(|a, b| a.0.total_cmp(&b.0));
    let (i, lowest) = p
        .iter()
        .enumerate()
        .min_by(|a, b| a.1.1.total_cmp(&b.1.1))
        .map(|(i, x)| (i, *x))
        .ok_or_else(|| anyhow::anyhow!("empty sweep"))?;
    if i == 0 || i + 1 == p.len() {
        bail!("the sweep's lowest energy is at its end ({} V): no minimum inside the swept range", lowest.0);
    }
    let near: Vec<(f64, f64)> = p.iter().copied().filter(|q| (q.0 - lowest.0).abs() <= half_window + 1e-9).collect();
    let near = if near.len() >= 3 { near } else { p[i - 1..=i + 1].to_vec() };
    let v = parabola_vertex(&near)?;
    let (lo, hi) = (near.first().unwrap().0, near.last().unwrap().0);
    if v < lo || v > hi {
        bail!("the parabola's vertex {v} V lies outside the points it was fitted to ({lo}..{hi} V)");
    }
    Ok(SweepMin { vmin: v, lowest, points: near.len() })
}

/// Points to add around `centre` at `step` within +-`half`: the refined sweep.
pub fn refine_grid(centre: f64, half: f64, step: f64, floor: f64) -> Vec<f64> {
    let n = (half / step).round() as i64;
    (-n..=n).map(|i| super::round_v(centre + step * i as f64)).filter(|v| *v >= floor).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn minimum_between_grid_points() {
        let pts: Vec<(f64, f64)> = (0..30).map(|i| {
            let v = 0.1 + 0.01 * i as f64;
            (v, 1e-15 * (v * v + 0.004 / v))
        }).collect();
        // d/dv (v^2 + 0.004/v) = 0 at v = (0.002)^(1/3)
        let m = sweep_minimum(&pts, 0.02).unwrap();
        assert!((m.vmin - 0.002f64.cbrt()).abs() < 2e-3, "{m:?}");
    }

    #[test]
    fn minimum_at_the_end_is_refused() {
        let pts: Vec<(f64, f64)> = (0..5).map(|i| (0.1 * i as f64, i as f64)).collect();
        assert!(sweep_minimum(&pts, 0.1).is_err());
    }
}
