//! Error histograms, drawn with plotters as PNG and SVG. Files are drawn under a temporary
//! name and renamed into place.

use anyhow::{Context, Result, anyhow};
use plotters::prelude::*;
use std::path::{Path, PathBuf};

/// Bin edges and counts over [lo, hi].
pub fn bins(values: &[f64], n: usize) -> (f64, f64, Vec<usize>) {
    let lo = values.iter().cloned().fold(f64::INFINITY, f64::min);
    let hi = values.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    let (lo, hi) = if !(lo < hi) { (lo - 0.5, hi + 0.5) } else { (lo, hi) };
    let pad = 0.02 * (hi - lo);
    let (lo, hi) = (lo - pad, hi + pad);
    let mut c = vec![0; n];
    for v in values {
        let k = (((v - lo) / (hi - lo)) * n as f64).floor() as isize;
        c[k.clamp(0, n as isize - 1) as usize] += 1;
    }
    (lo, hi, c)
}

fn draw<DB: DrawingBackend>(root: DrawingArea<DB, plotters::coord::Shift>, title: &str, xlabel: &str, values: &[f64]) -> Result<()>
where
    DB::ErrorType: 'static,
{
    let n = 40;
    let (lo, hi, counts) = bins(values, n);
    let w = (hi - lo) / n as f64;
    let ymax = counts.iter().cloned().max().unwrap_or(1).max(1);
    root.fill(&WHITE).map_err(|e| anyhow!("{e:?}"))?;
    let mut chart = ChartBuilder::on(&root)
        .caption(title, ("sans-serif", 18))
        .margin(12)
        .x_label_area_size(40)
        .y_label_area_size(50)
        .build_cartesian_2d(lo..hi, 0usize..(ymax + ymax / 10 + 1))
        .map_err(|e| anyhow!("{e:?}"))?;
    chart.configure_mesh().x_desc(xlabel).y_desc("entries").draw().map_err(|e| anyhow!("{e:?}"))?;
    chart
        .draw_series(counts.iter().enumerate().filter(|(_, c)| **c > 0).map(|(k, c)| {
            let x0 = lo + k as f64 * w;
            Rectangle::new([(x0, 0), (x0 + w, *c)], BLUE.mix(0.6).filled())
        }))
        .map_err(|e| anyhow!("{e:?}"))?;
    root.present().map_err(|e| anyhow!("{e:?}"))?;
    Ok(())
}

/// Write `<stem>.png` and `<stem>.svg`. Returns both paths.
pub fn histogram(stem: &Path, title: &str, xlabel: &str, values: &[f64]) -> Result<Vec<PathBuf>> {
    if values.is_empty() {
        return Ok(vec![]);
    }
    if let Some(d) = stem.parent() {
        std::fs::create_dir_all(d)?;
    }
    let name = stem.file_name().context("plot path has no file name")?.to_string_lossy().to_string();
    let png = stem.with_file_name(format!("{name}.png"));
    let svg = stem.with_file_name(format!("{name}.svg"));
    let tmp_png = stem.with_file_name(format!("{name}.tmp{}.png", std::process::id()));
    draw(BitMapBackend::new(&tmp_png, (720, 420)).into_drawing_area(), title, xlabel, values)
        .with_context(|| format!("drawing {}", png.display()))?;
    std::fs::rename(&tmp_png, &png)?;
    let mut s = String::new();
    draw(SVGBackend::with_string(&mut s, (720, 420)).into_drawing_area(), title, xlabel, values)
        .with_context(|| format!("drawing {}", svg.display()))?;
    crate::liberty::write::write_atomic(&svg, &s)?;
    Ok(vec![png, svg])
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn bins_count_every_value_once() {
        let v = [-1.0, -0.5, 0.0, 0.0, 0.2, 3.0];
        let (lo, hi, c) = bins(&v, 8);
        assert!(lo < -1.0 && hi > 3.0);
        assert_eq!(c.iter().sum::<usize>(), 6);
        assert_eq!(c[0], 1);
        assert_eq!(c[7], 1);
    }
    #[test]
    fn writes_png_and_svg() {
        let d = tempfile::tempdir().unwrap();
        let p = histogram(&d.path().join("h"), "test", "error (%)", &[1.0, 2.0, 2.5, -1.0]).unwrap();
        assert_eq!(p.len(), 2);
        let png = std::fs::read(&p[0]).unwrap();
        assert_eq!(&png[1..4], b"PNG");
        let svg = std::fs::read_to_string(&p[1]).unwrap();
        assert!(svg.contains("<svg") && svg.contains("error (%)"));
        assert_eq!(std::fs::read_dir(d.path()).unwrap().count(), 2, "no temporary file left");
    }
}
