// ============================================================================
// wave.rs : waveforms written by ngspice's wrdata
// ============================================================================

use std::path::Path;

/// Columns of one transient, time first (s, V, A).
#[derive(Debug, Clone)]
pub struct Wave {
    pub names: Vec<String>,
    pub columns: Vec<Vec<f64>>,
}

/// Rows below this count are no waveform.
const FEWEST_ROWS: usize = 10;

impl Wave {
    /// Reads a file of `wrdata` with a single time scale and vector names,
    /// which must be time and then exactly the vectors asked for. The run
    /// must reach its stop time.
    pub fn read(path: &Path, vectors: &[&str], stop: f64) -> Result<Wave, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("no waveform {}: {e}", path.display()))?;
        Wave::parse(&text, vectors, stop).map_err(|e| format!("{}: {e}", path.display()))
    }

    pub fn parse(text: &str, vectors: &[&str], stop: f64) -> Result<Wave, String> {
        let mut lines = text.lines().filter(|line| !line.trim().is_empty());
        let header: Vec<String> = lines.next().ok_or("empty waveform")?.split_whitespace().map(str::to_lowercase).collect();
        let mut expected = vec!["time".to_string()];
        expected.extend(vectors.iter().map(|v| v.to_lowercase()));
        if header != expected {
            return Err(format!("columns {} where {} were asked for", header.join(" "), expected.join(" ")));
        }

        let mut columns = vec![Vec::new(); expected.len()];
        for (row, line) in lines.enumerate() {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() != expected.len() {
                return Err(format!("row {} holds {} values, not {}", row + 1, words.len(), expected.len()));
            }
            for (column, word) in words.iter().enumerate() {
                let value: f64 = word.parse().ok().filter(|x: &f64| x.is_finite()).ok_or_else(|| format!("row {}: \"{word}\" is not a number", row + 1))?;
                columns[column].push(value);
            }
        }

        let time = &columns[0];
        if time.len() < FEWEST_ROWS {
            return Err(format!("{} rows, fewer than {FEWEST_ROWS}", time.len()));
        }
        if time.windows(2).any(|pair| pair[1] < pair[0]) {
            return Err("time runs backwards".to_string());
        }
        let last = time[time.len() - 1];
        if last < stop * (1.0 - 1e-6) {
            return Err(format!("the run ends at {last:e} s, before its stop at {stop:e} s"));
        }
        Ok(Wave { names: expected, columns })
    }

    pub fn time(&self) -> &[f64] {
        &self.columns[0]
    }

    pub fn column(&self, vector: &str) -> &[f64] {
        let at = self.names.iter().position(|n| n == &vector.to_lowercase()).expect("vectors are checked on reading");
        &self.columns[at]
    }

    /// Value at a time, by linear interpolation.
    pub fn at(&self, vector: &str, t: f64) -> f64 {
        interpolate(self.time(), self.column(vector), t)
    }

    /// Trapezoidal integral of a vector from one time to another.
    pub fn integral(&self, vector: &str, from: f64, to: f64) -> f64 {
        let time = self.time();
        let values = self.column(vector);
        let mut points = vec![(from, interpolate(time, values, from))];
        points.extend(time.iter().zip(values).filter(|(t, _)| **t > from && **t < to).map(|(t, v)| (*t, *v)));
        points.push((to, interpolate(time, values, to)));
        points.windows(2).map(|p| 0.5 * (p[0].1 + p[1].1) * (p[1].0 - p[0].0)).sum()
    }

    /// Mean of a vector from one time to another.
    pub fn mean(&self, vector: &str, from: f64, to: f64) -> f64 {
        self.integral(vector, from, to) / (to - from)
    }

    /// Crossings of a level after a time: (time, true where rising).
    pub fn crossings(&self, vector: &str, level: f64, after: f64) -> Vec<(f64, bool)> {
        let time = self.time();
        let values = self.column(vector);
        let mut found = Vec::new();
        let mut previous: Option<(f64, f64)> = Some((after, interpolate(time, values, after)));
        for (t, v) in time.iter().zip(values).filter(|(t, _)| **t > after) {
            let (t0, v0) = previous.expect("set before the loop");
            if (v0 < level) != (*v < level) {
                let share = (level - v0) / (v - v0);
                found.push((t0 + share * (t - t0), *v >= level));
            }
            previous = Some((*t, *v));
        }
        found
    }
}

fn interpolate(time: &[f64], values: &[f64], t: f64) -> f64 {
    let after = time.partition_point(|x| *x < t);
    if after == 0 {
        return values[0];
    }
    if after >= time.len() {
        return values[values.len() - 1];
    }
    let (t0, t1) = (time[after - 1], time[after]);
    if t1 <= t0 {
        return values[after];
    }
    values[after - 1] + (values[after] - values[after - 1]) * (t - t0) / (t1 - t0)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ramp() -> String {
        let mut text = String::from(" time v(q)\n");
        for k in 0..=20 {
            let t = k as f64 * 1e-10;
            text += &format!(" {t:e} {:e}\n", if k < 10 { 0.0 } else { 1.2 * ((k - 10) as f64 / 10.0) });
        }
        text
    }

    #[test]
    fn reads_and_measures() {
        let wave = Wave::parse(&ramp(), &["v(q)"], 2e-9).unwrap();
        assert!((wave.at("v(q)", 1.5e-9) - 0.6).abs() < 1e-12);
        let crossings = wave.crossings("v(q)", 0.6, 0.0);
        assert_eq!(crossings.len(), 1);
        assert!((crossings[0].0 - 1.5e-9).abs() < 1e-18 && crossings[0].1);
        assert!((wave.integral("v(q)", 1e-9, 2e-9) - 0.6e-9).abs() < 1e-15);
        assert!((wave.mean("v(q)", 0.0, 0.95e-9)).abs() < 1e-15);
    }

    #[test]
    fn refused_waveforms() {
        let text = ramp();
        assert!(Wave::parse("", &["v(q)"], 2e-9).is_err());
        assert!(Wave::parse(" time v(q)\n", &["v(q)"], 2e-9).is_err());
        assert!(Wave::parse(&text, &["v(d)"], 2e-9).unwrap_err().contains("columns"));
        assert!(Wave::parse(&text, &["v(q)"], 3e-9).unwrap_err().contains("before its stop"));
        assert!(Wave::parse(&text.replace("1.2e0", "1.2x"), &["v(q)"], 2e-9).unwrap_err().contains("not a number"));
        let short: String = text.lines().take(15).map(|l| format!("{l}\n")).collect::<String>() + " 1e-9\n";
        assert!(Wave::parse(&short, &["v(q)"], 1e-9).unwrap_err().contains("values"));
    }
}
