use std::collections::BTreeMap;

/// A Boolean expression over pin names, in the Liberty and signoff forms: `!` and `'` for not,
/// `&`, `*` and juxtaposition for and, `|` and `+` for or, `^` for exclusive or.
#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Const(bool),
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

/// Pin values by name.
pub type State = BTreeMap<String, bool>;

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Name(String),
    Const(bool),
    Not,
    Postfix,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokens(text: &str) -> Result<Vec<Token>, String> {
    let mut out = Vec::new();
    let chars: Vec<char> = text.chars().collect();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        match c {
            ' ' | '\t' => {}
            '!' => out.push(Token::Not),
            '\'' => out.push(Token::Postfix),
            '&' | '*' => out.push(Token::And),
            '|' | '+' => out.push(Token::Or),
            '^' => out.push(Token::Xor),
            '(' => out.push(Token::Open),
            ')' => out.push(Token::Close),
            '0' | '1' if !chars.get(i + 1).is_some_and(|n| n.is_alphanumeric() || *n == '_') => {
                out.push(Token::Const(c == '1'))
            }
            c if c.is_ascii_alphabetic() || c == '_' => {
                let start = i;
                while i + 1 < chars.len() && (chars[i + 1].is_ascii_alphanumeric() || chars[i + 1] == '_') {
                    i += 1;
                }
                out.push(Token::Name(chars[start..=i].iter().collect()));
            }
            other => return Err(format!("unexpected '{other}' in \"{text}\"")),
        }
        i += 1;
    }
    Ok(out)
}

struct Parser {
    tokens: Vec<Token>,
    at: usize,
}

impl Parser {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn or(&mut self) -> Result<Expr, String> {
        let mut left = self.xor()?;
        while self.peek() == Some(&Token::Or) {
            self.at += 1;
            left = Expr::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr, String> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Xor) {
            self.at += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    // Juxtaposed terms are an and, as Liberty allows
    fn and(&mut self) -> Result<Expr, String> {
        let mut left = self.unary()?;
        loop {
            match self.peek() {
                Some(Token::And) => {
                    self.at += 1;
                    left = Expr::And(Box::new(left), Box::new(self.unary()?));
                }
                Some(Token::Name(_) | Token::Const(_) | Token::Not | Token::Open) => {
                    left = Expr::And(Box::new(left), Box::new(self.unary()?));
                }
                _ => return Ok(left),
            }
        }
    }

    fn unary(&mut self) -> Result<Expr, String> {
        let mut expr = match self.tokens.get(self.at).cloned() {
            Some(Token::Not) => {
                self.at += 1;
                Expr::Not(Box::new(self.unary()?))
            }
            Some(Token::Open) => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    return Err("unbalanced parenthesis".into());
                }
                self.at += 1;
                inner
            }
            Some(Token::Name(n)) => {
                self.at += 1;
                Expr::Pin(n)
            }
            Some(Token::Const(v)) => {
                self.at += 1;
                Expr::Const(v)
            }
            Some(t) => return Err(format!("unexpected {t:?}")),
            None => return Err("the expression ends early".into()),
        };
        while self.peek() == Some(&Token::Postfix) {
            self.at += 1;
            expr = Expr::Not(Box::new(expr));
        }
        Ok(expr)
    }
}

impl Expr {
    pub fn parse(text: &str) -> Result<Expr, String> {
        let mut parser = Parser {
            tokens: tokens(text)?,
            at: 0,
        };
        let expr = parser.or().map_err(|e| format!("cannot read \"{text}\": {e}"))?;
        if parser.at != parser.tokens.len() {
            return Err(format!(
                "cannot read \"{text}\": unexpected {:?}",
                parser.tokens[parser.at]
            ));
        }
        Ok(expr)
    }

    /// The value under a state; a pin the state does not give is an error.
    pub fn eval(&self, state: &State) -> Result<bool, String> {
        Ok(match self {
            Expr::Const(v) => *v,
            Expr::Pin(p) => *state.get(p).ok_or_else(|| format!("no value for pin {p}"))?,
            Expr::Not(e) => !e.eval(state)?,
            Expr::And(a, b) => a.eval(state)? & b.eval(state)?,
            Expr::Or(a, b) => a.eval(state)? | b.eval(state)?,
            Expr::Xor(a, b) => a.eval(state)? ^ b.eval(state)?,
        })
    }

    pub fn pins(&self) -> Vec<String> {
        let mut out = Vec::new();
        self.collect(&mut out);
        out.sort();
        out.dedup();
        out
    }

    fn collect(&self, out: &mut Vec<String>) {
        match self {
            Expr::Const(_) => {}
            Expr::Pin(p) => out.push(p.clone()),
            Expr::Not(e) => e.collect(out),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.collect(out);
                b.collect(out);
            }
        }
    }
}

/// Every assignment of the pins, the first pin as the most significant bit.
pub fn all_states(pins: &[&str]) -> Vec<State> {
    (0..1usize << pins.len())
        .map(|bits| {
            pins.iter()
                .enumerate()
                .map(|(i, p)| (p.to_string(), bits >> (pins.len() - 1 - i) & 1 == 1))
                .collect()
        })
        .collect()
}

/// A state as a Liberty `when` term, in the pins' order: `!EN & D`.
pub fn when_of(state: &State, pins: &[&str]) -> String {
    pins.iter()
        .map(|p| if state[*p] { p.to_string() } else { format!("!{p}") })
        .collect::<Vec<_>>()
        .join(" & ")
}

/// A state as signoff prints it: `A0=1 A1=0`.
pub fn describe(state: &State, pins: &[&str]) -> String {
    pins.iter()
        .filter(|p| state.contains_key(**p))
        .map(|p| format!("{p}={}", state[*p] as u8))
        .collect::<Vec<_>>()
        .join(" ")
}
