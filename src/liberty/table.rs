use anyhow::{Result, bail};

use super::model::Table;

/// Index of the interval of `axis` that holds `x`, clamped to the first or last interval,
/// so points outside the grid extrapolate linearly as OpenSTA does.
fn interval(axis: &[f64], x: f64) -> usize {
    let last = axis.len() - 2;
    let i = axis.partition_point(|&a| a <= x);
    i.saturating_sub(1).min(last)
}

impl Table {
    pub fn check_shape(&self) -> Result<()> {
        if self.index_1.len() < 2 || self.index_2.len() < 2 {
            bail!("table has fewer than two points on an axis");
        }
        for axis in [&self.index_1, &self.index_2] {
            if axis.windows(2).any(|pair| !(pair[1] > pair[0])) {
                bail!("table index does not increase: {axis:?}");
            }
        }
        if self.values.len() != self.index_1.len()
            || self.values.iter().any(|row| row.len() != self.index_2.len())
        {
            bail!("table values do not match its {} by {} index", self.index_1.len(), self.index_2.len());
        }
        if self.values.iter().flatten().any(|v| !v.is_finite()) {
            bail!("table holds a value that is not finite");
        }
        Ok(())
    }

    /// Bilinear interpolation at (x on index_1, y on index_2).
    pub fn interpolate(&self, x: f64, y: f64) -> f64 {
        let i = interval(&self.index_1, x);
        let j = interval(&self.index_2, y);
        let (x0, x1) = (self.index_1[i], self.index_1[i + 1]);
        let (y0, y1) = (self.index_2[j], self.index_2[j + 1]);
        let u = (x - x0) / (x1 - x0);
        let v = (y - y0) / (y1 - y0);
        let q00 = self.values[i][j];
        let q01 = self.values[i][j + 1];
        let q10 = self.values[i + 1][j];
        let q11 = self.values[i + 1][j + 1];
        (1.0 - u) * (1.0 - v) * q00 + (1.0 - u) * v * q01 + u * (1.0 - v) * q10 + u * v * q11
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // corners of every cell differ; value = 1 + 3x + 5y + 7xy on a non-uniform grid
    fn plane() -> Table {
        let index_1 = vec![0.01, 0.1, 0.5, 1.5];
        let index_2 = vec![0.0005, 0.01, 0.2];
        let values = index_1
            .iter()
            .map(|x| index_2.iter().map(|y| 1.0 + 3.0 * x + 5.0 * y + 7.0 * x * y).collect())
            .collect();
        Table { index_1, index_2, values }
    }

    #[test]
    fn exact_off_grid_in_both_axes() {
        let table = plane();
        table.check_shape().unwrap();

        // bilinear is exact on a bilinear function, inside any cell
        for (x, y) in [(0.05, 0.003), (0.3, 0.1), (1.2, 0.15), (1.49, 0.0006)] {
            let expected = 1.0 + 3.0 * x + 5.0 * y + 7.0 * x * y;
            assert!((table.interpolate(x, y) - expected).abs() < 1e-12, "({x}, {y})");
        }
    }

    #[test]
    fn last_interval_by_hand() {
        let table = Table {
            index_1: vec![0.0, 1.0, 3.0],
            index_2: vec![0.0, 2.0, 4.0],
            values: vec![vec![1.0, 2.0, 4.0], vec![3.0, 5.0, 8.0], vec![6.0, 9.0, 17.0]],
        };
        // last cell: corners 5 (1,2), 8 (1,4), 9 (3,2), 17 (3,4); at (2.5, 3.5): u = 0.75, v = 0.75
        let expected = 0.25 * 0.25 * 5.0 + 0.25 * 0.75 * 8.0 + 0.75 * 0.25 * 9.0 + 0.75 * 0.75 * 17.0;
        assert!((table.interpolate(2.5, 3.5) - expected).abs() < 1e-12);

        // off the grid beyond the last point, linear extrapolation of the last cell
        let beyond = table.interpolate(4.0, 4.0);
        assert!((beyond - (8.0 + 1.5 * (17.0 - 8.0))).abs() < 1e-12);

        // on grid points
        assert_eq!(table.interpolate(1.0, 2.0), 5.0);
        assert_eq!(table.interpolate(3.0, 4.0), 17.0);
    }

    #[test]
    fn garbled_tables_fail() {
        let mut table = plane();
        table.values[1].pop();
        assert!(table.check_shape().is_err());
        let mut table = plane();
        table.index_1.swap(0, 1);
        assert!(table.check_shape().is_err());
        let mut table = plane();
        table.values[0][0] = f64::NAN;
        assert!(table.check_shape().is_err());
    }
}
