//! Liberty `function` strings: `!`, `'` (postfix not), `*`, `&` or juxtaposition (and), `+`, `|`
//! (or), `^` (xor), parentheses, `0`/`1`. Parsed into an expression that evaluates under an
//! assignment of pin values: the truth-table check of a cell file against its netlist, and
//! (later) arcs derived from the function.

use anyhow::{Result, anyhow, bail};
use std::collections::BTreeMap;

#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Const(bool),
    Var(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

impl Expr {
    /// The value under `values` (every variable must be given).
    pub fn eval(&self, values: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expr::Const(b) => *b,
            Expr::Var(v) => *values.get(v).ok_or_else(|| anyhow!("no value for '{v}'"))?,
            Expr::Not(e) => !e.eval(values)?,
            Expr::And(a, b) => a.eval(values)? & b.eval(values)?,
            Expr::Or(a, b) => a.eval(values)? | b.eval(values)?,
            Expr::Xor(a, b) => a.eval(values)? ^ b.eval(values)?,
        })
    }
    /// The variables it reads, sorted.
    pub fn vars(&self) -> Vec<String> {
        fn walk(e: &Expr, out: &mut Vec<String>) {
            match e {
                Expr::Const(_) => {}
                Expr::Var(v) => out.push(v.clone()),
                Expr::Not(a) => walk(a, out),
                Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                    walk(a, out);
                    walk(b, out);
                }
            }
        }
        let mut v = Vec::new();
        walk(self, &mut v);
        v.sort();
        v.dedup();
        v
    }
}

/// Parse a Liberty function string.
pub fn parse(s: &str) -> Result<Expr> {
    let toks: Vec<char> = s.chars().filter(|c| !c.is_whitespace() || *c == ' ').collect();
    let mut p = P { t: toks, i: 0, src: s };
    let e = p.or()?;
    p.skip_ws();
    if p.i < p.t.len() {
        bail!("function \"{s}\": unexpected '{}' at character {}", p.t[p.i], p.i + 1);
    }
    Ok(e)
}

struct P<'a> {
    t: Vec<char>,
    i: usize,
    src: &'a str,
}

impl P<'_> {
    fn skip_ws(&mut self) {
        while self.i < self.t.len() && self.t[self.i] == ' ' {
            self.i += 1;
        }
    }
    fn peek(&mut self) -> Option<char> {
        self.skip_ws();
        self.t.get(self.i).copied()
    }
    fn or(&mut self) -> Result<Expr> {
        let mut e = self.xor()?;
        while matches!(self.peek(), Some('+') | Some('|')) {
            self.i += 1;
            e = Expr::Or(Box::new(e), Box::new(self.xor()?));
        }
        Ok(e)
    }
    fn xor(&mut self) -> Result<Expr> {
        let mut e = self.and()?;
        while self.peek() == Some('^') {
            self.i += 1;
            e = Expr::Xor(Box::new(e), Box::new(self.and()?));
        }
        Ok(e)
    }
    fn and(&mut self) -> Result<Expr> {
        let mut e = self.unary()?;
        loop {
            match self.peek() {
                Some('*') | Some('&') => {
                    self.i += 1;
                    e = Expr::And(Box::new(e), Box::new(self.unary()?));
                }
                // juxtaposition: `A B` or `A(B)` is an and
                Some(c) if c == '(' || c == '!' || c.is_alphanumeric() || c == '_' => {
                    e = Expr::And(Box::new(e), Box::new(self.unary()?));
                }
                _ => return Ok(e),
            }
        }
    }
    fn unary(&mut self) -> Result<Expr> {
        let mut e = match self.peek() {
            Some('!') => {
                self.i += 1;
                Expr::Not(Box::new(self.unary()?))
            }
            Some('(') => {
                self.i += 1;
                let e = self.or()?;
                if self.peek() != Some(')') {
                    bail!("function \"{}\": missing ')'", self.src);
                }
                self.i += 1;
                e
            }
            Some(c) if c.is_alphanumeric() || c == '_' => {
                let mut name = String::new();
                while let Some(&c) = self.t.get(self.i) {
                    if c.is_alphanumeric() || c == '_' || c == '[' || c == ']' {
                        name.push(c);
                        self.i += 1;
                    } else {
                        break;
                    }
                }
                match name.as_str() {
                    "0" => Expr::Const(false),
                    "1" => Expr::Const(true),
                    _ => Expr::Var(name),
                }
            }
            other => bail!("function \"{}\": expected a pin, '!' or '(' but found {:?}", self.src, other),
        };
        while self.peek() == Some('\'') {
            self.i += 1;
            e = Expr::Not(Box::new(e));
        }
        Ok(e)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tt(f: &str, vars: &[&str]) -> Vec<bool> {
        let e = parse(f).unwrap();
        (0..1u32 << vars.len())
            .map(|k| {
                let m: BTreeMap<String, bool> = vars.iter().enumerate().map(|(i, v)| (v.to_string(), k >> i & 1 == 1)).collect();
                e.eval(&m).unwrap()
            })
            .collect()
    }

    #[test]
    fn the_cell_files_functions_and_the_kits_spellings() {
        assert_eq!(tt("!(A*B)", &["A", "B"]), vec![true, true, true, false]);
        assert_eq!(tt("(!S*A0)+(S*A1)", &["A0", "A1", "S"]), vec![false, true, false, true, false, false, true, true]);
        assert_eq!(tt("A^B", &["A", "B"]), vec![false, true, true, false]);
        assert_eq!(tt("!(A B)", &["A", "B"]), tt("(A&B)'", &["A", "B"]));
        assert_eq!(tt("A | B & C", &["A", "B", "C"]), tt("A+(B*C)", &["A", "B", "C"]));
        assert_eq!(parse("!(A)").unwrap().vars(), vec!["A".to_string()]);
        assert_eq!(tt("1", &[]), vec![true]);
    }

    #[test]
    fn bad_functions_are_refused_with_the_text() {
        for f in ["(A*B", "A*", "A)B", "*A"] {
            let e = parse(f).unwrap_err().to_string();
            assert!(e.contains(f), "{e}");
        }
    }
}
