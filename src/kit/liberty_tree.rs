//! A plain Liberty statement tree: groups, simple attributes (`name : value ;`) and complex
//! attributes (`name (a, b) ;`). Like OpenSTA's LibertyParser it knows no semantics; the header
//! and reference-table readers walk the tree. Used only to *read* the kit's Liberty and our own
//! output back; writing goes through `crate::liberty`.

use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub enum Stmt {
    /// `name : value ;` (value unquoted; `quoted` says whether the file quoted it)
    Simple { name: String, value: String, quoted: bool, line: usize },
    /// `name (arg, arg) ;` (args unquoted)
    Complex { name: String, args: Vec<String>, line: usize },
    Group(Group),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub stmts: Vec<Stmt>,
    pub line: usize,
}

#[derive(Debug, thiserror::Error)]
#[error("{file}:{line}: Liberty syntax error: {msg}")]
pub struct ParseError {
    pub file: String,
    pub line: usize,
    pub msg: String,
}

impl Group {
    pub fn attr(&self, name: &str) -> Option<&str> {
        self.stmts.iter().find_map(|s| match s {
            Stmt::Simple { name: n, value, .. } if n == name => Some(value.as_str()),
            _ => None,
        })
    }
    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.stmts.iter().find_map(|s| match s {
            Stmt::Complex { name: n, args, .. } if n == name => Some(args.as_slice()),
            _ => None,
        })
    }
    pub fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.stmts.iter().filter_map(move |s| match s {
            Stmt::Group(g) if g.kind == kind => Some(g),
            _ => None,
        })
    }
    pub fn group(&self, kind: &str, arg: &str) -> Option<&Group> {
        self.stmts.iter().filter_map(|s| match s { Stmt::Group(g) if g.kind == kind => Some(g), _ => None }).find(|g| g.args.first().map(String::as_str) == Some(arg))
    }
    pub fn all_groups(&self) -> impl Iterator<Item = &Group> {
        self.stmts.iter().filter_map(|s| match s {
            Stmt::Group(g) => Some(g),
            _ => None,
        })
    }
    /// The first argument, or "" for an unnamed group such as `timing ()`.
    pub fn name(&self) -> &str {
        self.args.first().map(String::as_str).unwrap_or("")
    }
}

/// Parse a comma/space separated number list such as `"0.0186, 0.0966"`. `nan` and `inf` are
/// refused: no table entry or index may be non-finite.
pub fn parse_numbers(s: &str) -> Result<Vec<f64>, String> {
    s.split(|c: char| c == ',' || c.is_whitespace())
        .filter(|t| !t.is_empty())
        .map(|t| match t.parse::<f64>() {
            Ok(x) if x.is_finite() => Ok(x),
            Ok(_) => Err(format!("not a finite number: '{t}'")),
            Err(_) => Err(format!("not a number: '{t}'")),
        })
        .collect()
}

pub fn parse_file(path: &Path) -> anyhow::Result<Group> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| anyhow::anyhow!("cannot read Liberty file {}: {e}", path.display()))?;
    Ok(parse_str(&text, &path.display().to_string())?)
}

pub fn parse_str(text: &str, file: &str) -> Result<Group, ParseError> {
    let toks = lex(text, file)?;
    let mut p = Parser { toks, pos: 0, file: file.to_string() };
    let g = p.group_header()?;
    // the whole file is one group: anything after its closing brace (a stray `}` closes it
    // early, and the rest of the file would be silently dropped) is an error
    if p.pos < p.toks.len() {
        return Err(p.err(format!("text after the '{}' group's closing brace (line {}): an unbalanced '}}' above?", g.kind, g.line)));
    }
    Ok(g)
}

#[derive(Debug, Clone, PartialEq)]
enum Tok {
    Word(String),
    Str(String),
    Sym(char),
}

fn lex(text: &str, file: &str) -> Result<Vec<(Tok, usize)>, ParseError> {
    let b: Vec<char> = text.chars().collect();
    let mut out = Vec::new();
    let mut i = 0;
    let mut line = 1;
    while i < b.len() {
        let c = b[i];
        if c == '\n' {
            line += 1;
            i += 1;
        } else if c.is_whitespace() {
            i += 1;
        } else if c == '\\' {
            // line continuation
            i += 1;
        } else if c == '/' && i + 1 < b.len() && b[i + 1] == '*' {
            i += 2;
            while i + 1 < b.len() && !(b[i] == '*' && b[i + 1] == '/') {
                if b[i] == '\n' {
                    line += 1;
                }
                i += 1;
            }
            i += 2;
        } else if c == '/' && i + 1 < b.len() && b[i + 1] == '/' {
            while i < b.len() && b[i] != '\n' {
                i += 1;
            }
        } else if c == '"' {
            let start = line;
            let mut s = String::new();
            i += 1;
            while i < b.len() && b[i] != '"' {
                if b[i] == '\\' && i + 1 < b.len() && b[i + 1] == '\n' {
                    i += 2;
                    line += 1;
                    continue;
                }
                if b[i] == '\n' {
                    line += 1;
                }
                s.push(b[i]);
                i += 1;
            }
            if i >= b.len() {
                return Err(ParseError { file: file.into(), line: start, msg: "unterminated string".into() });
            }
            i += 1;
            out.push((Tok::Str(s), start));
        } else if "(){}:;,".contains(c) {
            out.push((Tok::Sym(c), line));
            i += 1;
        } else {
            let mut s = String::new();
            while i < b.len() && !b[i].is_whitespace() && !"(){}:;,\"".contains(b[i]) {
                s.push(b[i]);
                i += 1;
            }
            out.push((Tok::Word(s), line));
        }
    }
    Ok(out)
}

struct Parser {
    toks: Vec<(Tok, usize)>,
    pos: usize,
    file: String,
}

impl Parser {
    fn err(&self, msg: impl Into<String>) -> ParseError {
        let line = self.toks.get(self.pos).or(self.toks.last()).map(|t| t.1).unwrap_or(0);
        ParseError { file: self.file.clone(), line, msg: msg.into() }
    }
    fn peek(&self) -> Option<&Tok> {
        self.toks.get(self.pos).map(|t| &t.0)
    }
    fn next(&mut self) -> Option<(Tok, usize)> {
        let t = self.toks.get(self.pos).cloned();
        self.pos += 1;
        t
    }
    fn expect(&mut self, c: char) -> Result<(), ParseError> {
        match self.next() {
            Some((Tok::Sym(s), _)) if s == c => Ok(()),
            other => {
                self.pos -= 1;
                Err(self.err(format!("expected '{c}', found {:?}", other.map(|t| t.0))))
            }
        }
    }
    fn word(&mut self) -> Result<(String, usize), ParseError> {
        match self.next() {
            Some((Tok::Word(w), l)) => Ok((w, l)),
            Some((Tok::Str(w), l)) => Ok((w, l)),
            other => {
                self.pos -= 1;
                Err(self.err(format!("expected a name, found {:?}", other.map(|t| t.0))))
            }
        }
    }
    fn args(&mut self) -> Result<Vec<String>, ParseError> {
        self.expect('(')?;
        let mut args = Vec::new();
        loop {
            match self.peek() {
                Some(Tok::Sym(')')) => {
                    self.pos += 1;
                    return Ok(args);
                }
                Some(Tok::Sym(',')) => self.pos += 1,
                Some(Tok::Word(_)) | Some(Tok::Str(_)) => args.push(self.word()?.0),
                _ => return Err(self.err("bad argument list")),
            }
        }
    }
    /// `kind (args) { ... }`
    fn group_header(&mut self) -> Result<Group, ParseError> {
        let (kind, line) = self.word()?;
        let args = self.args()?;
        self.expect('{')?;
        let stmts = self.body()?;
        Ok(Group { kind, args, stmts, line })
    }
    fn body(&mut self) -> Result<Vec<Stmt>, ParseError> {
        let mut stmts = Vec::new();
        loop {
            match self.peek() {
                Some(Tok::Sym('}')) => {
                    self.pos += 1;
                    return Ok(stmts);
                }
                None => return Err(self.err("missing '}'")),
                _ => {}
            }
            let (name, line) = self.word()?;
            match self.peek() {
                Some(Tok::Sym(':')) => {
                    self.pos += 1;
                    let quoted = matches!(self.peek(), Some(Tok::Str(_)));
                    let mut value = self.word()?.0;
                    // unquoted expressions may span several words (e.g. `a + b`)
                    while let Some(Tok::Word(w)) = self.peek() {
                        value.push(' ');
                        value.push_str(w);
                        self.pos += 1;
                    }
                    if let Some(Tok::Sym(';')) = self.peek() {
                        self.pos += 1;
                    }
                    stmts.push(Stmt::Simple { name, value, quoted, line });
                }
                Some(Tok::Sym('(')) => {
                    let args = self.args()?;
                    match self.peek() {
                        Some(Tok::Sym('{')) => {
                            self.pos += 1;
                            let inner = self.body()?;
                            stmts.push(Stmt::Group(Group { kind: name, args, stmts: inner, line }));
                        }
                        _ => {
                            if let Some(Tok::Sym(';')) = self.peek() {
                                self.pos += 1;
                            }
                            stmts.push(Stmt::Complex { name, args, line });
                        }
                    }
                }
                _ => return Err(self.err(format!("expected ':' or '(' after '{name}'"))),
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parses_groups_attributes_and_tables() {
        let src = r#"library (x) { /* c */ time_unit : "1ns"; nom_voltage : 1.2;
          lu_table_template (T) { variable_1 : input_net_transition; index_1 ("1, 2"); }
          cell (c) { pin (Q) { timing () { related_pin : "CLK"; cell_rise (T) {
            values ( "1, 2", \
                     "3, 4" ); } } } } }"#;
        let g = parse_str(src, "t.lib").unwrap();
        assert_eq!(g.attr("time_unit"), Some("1ns"));
        let t = g.group("lu_table_template", "T").unwrap();
        assert_eq!(parse_numbers(&t.complex("index_1").unwrap()[0]).unwrap(), vec![1.0, 2.0]);
        let cr = g.group("cell", "c").unwrap().group("pin", "Q").unwrap().groups("timing").next().unwrap();
        assert_eq!(cr.attr("related_pin"), Some("CLK"));
        let v = cr.group("cell_rise", "T").unwrap().complex("values").unwrap();
        assert_eq!(v.len(), 2);
    }

    #[test]
    fn refuses_text_after_the_library_and_non_finite_numbers() {
        let e = parse_str("library (x) {\n cell (a) {\n }\n }\n cell (b) { }\n}", "stray.lib").unwrap_err();
        assert_eq!(e.line, 5, "{e}");
        assert!(e.to_string().contains("stray.lib:5"), "{e}");
        let e = parse_str("library (x) {\n cell (a) {\n", "open.lib").unwrap_err();
        assert!(e.to_string().contains("missing '}'"), "{e}");
        assert!(parse_numbers("1, nan, 2").unwrap_err().contains("nan"));
        assert!(parse_numbers("1, inf").is_err());
        assert_eq!(parse_numbers("1e-3, -2").unwrap(), vec![1e-3, -2.0]);
    }

    #[test]
    fn reports_line_of_error() {
        let e = parse_str("library (x) {\n a : 1;\n b ( ;\n}", "bad.lib").unwrap_err();
        assert_eq!(e.line, 3);
        assert!(e.to_string().contains("bad.lib:3"));
    }
}
