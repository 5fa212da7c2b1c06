//! E against Vdd on a log energy axis, as the subthreshold design overview, Fig. 1 / The limit of dynamic voltage scaling (Zhai et al.), Fig. 3 draw it: SPICE points as
//! markers, the model as lines. Written as SVG and PNG under a temporary name and renamed.

use anyhow::{Result, anyhow};
use plotters::prelude::*;
use std::path::Path;

/// One curve: points (markers) or a line.
pub struct Series {
    pub label: String,
    pub points: Vec<(f64, f64)>,
    pub line: bool,
    /// index into the palette
    pub colour: usize,
}

fn colour(i: usize) -> RGBColor {
    const P: [RGBColor; 6] = [
        RGBColor(31, 119, 180),
        RGBColor(214, 39, 40),
        RGBColor(44, 160, 44),
        RGBColor(148, 103, 189),
        RGBColor(255, 127, 14),
        RGBColor(127, 127, 127),
    ];
    P[i % P.len()]
}

fn draw<DB: DrawingBackend>(root: DrawingArea<DB, plotters::coord::Shift>, title: &str, series: &[Series]) -> Result<()>
where
    DB::ErrorType: 'static,
{
    let all = series.iter().flat_map(|s| s.points.iter()).filter(|p| p.1 > 0.0);
    let (mut x0, mut x1, mut y0, mut y1) = (f64::INFINITY, f64::NEG_INFINITY, f64::INFINITY, f64::NEG_INFINITY);
    for p in all {
        x0 = x0.min(p.0);
        x1 = x1.max(p.0);
        y0 = y0.min(p.1);
        y1 = y1.max(p.1);
    }
    if !(x0 < x1 && y0 < y1) {
        return Err(anyhow!("nothing to plot"));
    }
    let (y0, y1) = (10f64.powf(y0.log10().floor()), 10f64.powf(y1.log10().ceil()));
    root.fill(&WHITE).map_err(|e| anyhow!("{e:?}"))?;
    let mut chart = ChartBuilder::on(&root)
        .caption(title, ("sans-serif", 18))
        .margin(16)
        .x_label_area_size(40)
        .y_label_area_size(85)
        .build_cartesian_2d((x0 - 0.02)..(x1 + 0.02), (y0..y1).log_scale())
        .map_err(|e| anyhow!("{e:?}"))?;
    chart
        .configure_mesh()
        .x_desc("Vdd, V")
        .y_desc("energy per operation, joule")
        .y_label_formatter(&|y| format!("{y:.0e}"))
        .draw()
        .map_err(|e| anyhow!("{e:?}"))?;
    for s in series {
        let c = colour(s.colour);
        let pts: Vec<(f64, f64)> = s.points.iter().copied().filter(|p| p.1 > 0.0).collect();
        if s.line {
            chart
                .draw_series(LineSeries::new(pts, c.stroke_width(2)))
                .map_err(|e| anyhow!("{e:?}"))?
                .label(s.label.clone())
                .legend(move |(x, y)| PathElement::new(vec![(x, y), (x + 16, y)], c.stroke_width(2)));
        } else {
            chart
                .draw_series(pts.into_iter().map(|p| Circle::new(p, 3, c.filled())))
                .map_err(|e| anyhow!("{e:?}"))?
                .label(s.label.clone())
                .legend(move |(x, y)| Circle::new((x + 8, y), 3, c.filled()));
        }
    }
    chart
        .configure_series_labels()
        .background_style(WHITE.mix(0.85))
        .border_style(BLACK)
        .position(SeriesLabelPosition::LowerLeft)
        .draw()
        .map_err(|e| anyhow!("{e:?}"))?;
    root.present().map_err(|e| anyhow!("{e:?}"))?;
    Ok(())
}

/// Write an SVG plot to `path`.
pub fn energy_svg(path: &Path, title: &str, series: &[Series]) -> Result<()> {
    let mut s = String::new();
    draw(SVGBackend::with_string(&mut s, (760, 480)).into_drawing_area(), title, series)?;
    super::write_atomic(path, &s)
}

/// Write a PNG plot to `path` (through a temporary name).
pub fn energy_png(path: &Path, title: &str, series: &[Series]) -> Result<()> {
    if let Some(d) = path.parent() {
        std::fs::create_dir_all(d)?;
    }
    let tmp = path.with_extension(format!("tmp{}.png", std::process::id()));
    draw(BitMapBackend::new(&tmp, (760, 480)).into_drawing_area(), title, series)?;
    std::fs::rename(&tmp, path)?;
    Ok(())
}

/// Model line sampled on [a, b].
pub fn sample(f: impl Fn(f64) -> f64, a: f64, b: f64, n: usize) -> Vec<(f64, f64)> {
    (0..=n).map(|i| {
        let v = a + (b - a) * i as f64 / n as f64;
        (v, f(v))
    }).collect()
}
