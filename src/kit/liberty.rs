use anyhow::{Context, Result, anyhow, bail};

#[derive(Debug, Clone, PartialEq)]
pub enum Value {
    Quoted(String),
    Bare(String),
}

impl Value {
    pub fn text(&self) -> &str {
        match self {
            Value::Quoted(text) | Value::Bare(text) => text,
        }
    }

    pub fn number(&self) -> Option<f64> {
        self.text().trim().parse().ok()
    }
}

/// `name : value;`
#[derive(Debug, Clone, PartialEq)]
pub struct Attribute {
    pub name: String,
    pub value: Value,
    pub line: usize,
}

/// `name(value, value, ...);`, which includes `define(...)`.
#[derive(Debug, Clone, PartialEq)]
pub struct ComplexAttribute {
    pub name: String,
    pub values: Vec<Value>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind: String,
    pub names: Vec<String>,
    pub line: usize,
    pub attributes: Vec<Attribute>,
    pub complex_attributes: Vec<ComplexAttribute>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn name(&self) -> Option<&str> {
        self.names.first().map(String::as_str)
    }

    /// How error messages name the group, for example `cell ("x") at line 12`.
    pub fn label(&self) -> String {
        let names: Vec<String> = self
            .names
            .iter()
            .map(|name| format!("\"{name}\""))
            .collect();
        format!("{} ({}) at line {}", self.kind, names.join(", "), self.line)
    }

    pub fn attribute(&self, name: &str) -> Option<&Attribute> {
        self.attributes
            .iter()
            .find(|attribute| attribute.name == name)
    }

    pub fn text(&self, name: &str) -> Result<&str> {
        self.attribute(name)
            .map(|attribute| attribute.value.text())
            .ok_or_else(|| anyhow!("attribute `{name}` missing from {}", self.label()))
    }

    pub fn optional_text(&self, name: &str) -> Option<&str> {
        self.attribute(name).map(|attribute| attribute.value.text())
    }

    pub fn number(&self, name: &str) -> Result<f64> {
        let attribute = self
            .attribute(name)
            .ok_or_else(|| anyhow!("attribute `{name}` missing from {}", self.label()))?;
        attribute.value.number().ok_or_else(|| {
            anyhow!(
                "attribute `{name}` at line {} is `{}`, not a number",
                attribute.line,
                attribute.value.text()
            )
        })
    }

    pub fn complex(&self, name: &str) -> Option<&ComplexAttribute> {
        self.complex_attributes
            .iter()
            .find(|attribute| attribute.name == name)
    }

    pub fn complex_all<'a>(&'a self, name: &'a str) -> impl Iterator<Item = &'a ComplexAttribute> {
        self.complex_attributes
            .iter()
            .filter(move |attribute| attribute.name == name)
    }

    /// The numbers of a complex attribute such as `index_1("0.01, 0.5")`, in order.
    pub fn numbers(&self, name: &str) -> Result<Vec<f64>> {
        self.complex(name)
            .ok_or_else(|| anyhow!("attribute `{name}` missing from {}", self.label()))?
            .numbers()
    }

    pub fn subgroups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    pub fn subgroup(&self, kind: &str, name: &str) -> Option<&Group> {
        self.groups
            .iter()
            .find(|group| group.kind == kind && group.name() == Some(name))
    }
}

impl ComplexAttribute {
    /// Every value split at commas and read as a number.
    pub fn numbers(&self) -> Result<Vec<f64>> {
        let mut numbers = Vec::new();
        for value in &self.values {
            numbers.extend(
                split_numbers(value.text())
                    .with_context(|| format!("attribute `{}` at line {}", self.name, self.line))?,
            );
        }
        Ok(numbers)
    }

    /// One row of numbers per value, as `values("1, 2", "3, 4")` is laid out.
    pub fn rows(&self) -> Result<Vec<Vec<f64>>> {
        self.values
            .iter()
            .map(|value| {
                split_numbers(value.text())
                    .with_context(|| format!("attribute `{}` at line {}", self.name, self.line))
            })
            .collect()
    }
}

fn split_numbers(text: &str) -> Result<Vec<f64>> {
    if text.trim().is_empty() {
        return Ok(Vec::new());
    }
    text.split(',')
        .map(|field| {
            let field = field.trim();
            field
                .parse::<f64>()
                .map_err(|_| anyhow!("`{field}` is not a number"))
        })
        .collect()
}

/// Parses one Liberty file, whose single top-level statement is the library group.
/// `source` names the text in error messages.
pub fn parse(text: &str, source: &str) -> Result<Group> {
    let mut parser = Parser {
        lexer: Lexer {
            bytes: text.as_bytes(),
            text,
            position: 0,
            line: 1,
        },
        source,
        peeked: None,
    };
    let first = parser.next()?;
    let Token::Word(kind) = first.token else {
        return Err(parser.error(
            first.line,
            format!("expected a group, found {}", first.token.describe()),
        ));
    };
    let group = parser.statement(kind, first.line)?;
    let Statement::Group(group) = group else {
        return Err(parser.error(first.line, "the top level must be a group".to_string()));
    };
    let end = parser.next()?;
    if end.token != Token::End {
        return Err(parser.error(
            end.line,
            format!(
                "{} after the end of the {} group",
                end.token.describe(),
                group.kind
            ),
        ));
    }
    Ok(group)
}

#[derive(Debug, Clone, PartialEq)]
enum Token<'a> {
    Word(&'a str),
    Quoted(String),
    Open,
    Close,
    BraceOpen,
    BraceClose,
    Colon,
    Semicolon,
    Comma,
    End,
}

impl Token<'_> {
    fn describe(&self) -> String {
        match self {
            Token::Word(word) => format!("`{word}`"),
            Token::Quoted(text) => format!("\"{text}\""),
            Token::Open => "`(`".to_string(),
            Token::Close => "`)`".to_string(),
            Token::BraceOpen => "`{`".to_string(),
            Token::BraceClose => "`}`".to_string(),
            Token::Colon => "`:`".to_string(),
            Token::Semicolon => "`;`".to_string(),
            Token::Comma => "`,`".to_string(),
            Token::End => "the end of the file".to_string(),
        }
    }
}

struct Located<'a> {
    token: Token<'a>,
    line: usize,
}

struct Lexer<'a> {
    bytes: &'a [u8],
    text: &'a str,
    position: usize,
    line: usize,
}

enum LexError {
    UnclosedComment(usize),
    UnclosedString(usize),
    StrayBackslash(usize),
    StrayCharacter(usize, char),
}

fn is_word_byte(byte: u8) -> bool {
    !byte.is_ascii_whitespace()
        && !matches!(
            byte,
            b'(' | b')' | b'{' | b'}' | b':' | b';' | b',' | b'"' | b'\\'
        )
}

impl<'a> Lexer<'a> {
    fn skip_blank(&mut self) -> Result<(), LexError> {
        while self.position < self.bytes.len() {
            match self.bytes[self.position] {
                b'\n' => {
                    self.line += 1;
                    self.position += 1;
                }
                b' ' | b'\t' | b'\r' | b'\x0c' => self.position += 1,
                b'/' if self.bytes.get(self.position + 1) == Some(&b'*') => {
                    let start = self.line;
                    self.position += 2;
                    loop {
                        match self.bytes.get(self.position) {
                            None => return Err(LexError::UnclosedComment(start)),
                            Some(b'*') if self.bytes.get(self.position + 1) == Some(&b'/') => {
                                self.position += 2;
                                break;
                            }
                            Some(b'\n') => {
                                self.line += 1;
                                self.position += 1;
                            }
                            Some(_) => self.position += 1,
                        }
                    }
                }
                b'\\' => {
                    let mut next = self.position + 1;
                    while matches!(self.bytes.get(next), Some(b' ' | b'\t' | b'\r')) {
                        next += 1;
                    }
                    if self.bytes.get(next) != Some(&b'\n') {
                        return Err(LexError::StrayBackslash(self.line));
                    }
                    self.position = next + 1;
                    self.line += 1;
                }
                _ => break,
            }
        }
        Ok(())
    }

    fn next(&mut self) -> Result<Located<'a>, LexError> {
        self.skip_blank()?;
        let line = self.line;
        let Some(&byte) = self.bytes.get(self.position) else {
            return Ok(Located {
                token: Token::End,
                line,
            });
        };
        let single = match byte {
            b'(' => Some(Token::Open),
            b')' => Some(Token::Close),
            b'{' => Some(Token::BraceOpen),
            b'}' => Some(Token::BraceClose),
            b':' => Some(Token::Colon),
            b';' => Some(Token::Semicolon),
            b',' => Some(Token::Comma),
            _ => None,
        };
        if let Some(token) = single {
            self.position += 1;
            return Ok(Located { token, line });
        }
        if byte == b'"' {
            return self.quoted(line);
        }
        let start = self.position;
        while self.position < self.bytes.len() && is_word_byte(self.bytes[self.position]) {
            if self.bytes[self.position] == b'/' && self.bytes.get(self.position + 1) == Some(&b'*')
            {
                break;
            }
            self.position += 1;
        }
        if self.position == start {
            let character = self.text[start..].chars().next().unwrap_or('?');
            return Err(LexError::StrayCharacter(line, character));
        }
        Ok(Located {
            token: Token::Word(&self.text[start..self.position]),
            line,
        })
    }

    fn quoted(&mut self, line: usize) -> Result<Located<'a>, LexError> {
        self.position += 1;
        let mut text = String::new();
        let mut start = self.position;
        loop {
            match self.bytes.get(self.position) {
                None => return Err(LexError::UnclosedString(line)),
                Some(b'"') => {
                    text.push_str(&self.text[start..self.position]);
                    self.position += 1;
                    return Ok(Located {
                        token: Token::Quoted(text),
                        line,
                    });
                }
                Some(b'\\') => {
                    // A backslash before a line end continues the string. Any other is kept.
                    let mut next = self.position + 1;
                    while matches!(self.bytes.get(next), Some(b' ' | b'\t' | b'\r')) {
                        next += 1;
                    }
                    if self.bytes.get(next) == Some(&b'\n') {
                        text.push_str(&self.text[start..self.position]);
                        self.position = next + 1;
                        self.line += 1;
                        start = self.position;
                    } else {
                        self.position += 1;
                    }
                }
                Some(b'\n') => {
                    self.line += 1;
                    self.position += 1;
                }
                Some(_) => self.position += 1,
            }
        }
    }
}

enum Statement {
    Simple(Attribute),
    Complex(ComplexAttribute),
    Group(Group),
}

struct Parser<'a> {
    lexer: Lexer<'a>,
    source: &'a str,
    peeked: Option<Located<'a>>,
}

impl<'a> Parser<'a> {
    fn error(&self, line: usize, message: String) -> anyhow::Error {
        anyhow!("{}:{}: {}", self.source, line, message)
    }

    fn next(&mut self) -> Result<Located<'a>> {
        if let Some(token) = self.peeked.take() {
            return Ok(token);
        }
        self.lexer.next().map_err(|error| match error {
            LexError::UnclosedComment(line) => {
                self.error(line, "comment is not closed".to_string())
            }
            LexError::UnclosedString(line) => self.error(line, "string is not closed".to_string()),
            LexError::StrayBackslash(line) => self.error(
                line,
                "backslash outside a string is not at the end of a line".to_string(),
            ),
            LexError::StrayCharacter(line, character) => {
                self.error(line, format!("unexpected character `{character}`"))
            }
        })
    }

    fn peek(&mut self) -> Result<&Token<'a>> {
        if self.peeked.is_none() {
            let token = self.next()?;
            self.peeked = Some(token);
        }
        Ok(&self.peeked.as_ref().unwrap().token)
    }

    fn value(&mut self, context: &str) -> Result<Value> {
        let found = self.next()?;
        match found.token {
            Token::Word(word) => Ok(Value::Bare(word.to_string())),
            Token::Quoted(text) => Ok(Value::Quoted(text)),
            other => Err(self.error(
                found.line,
                format!(
                    "expected a value for `{context}`, found {}",
                    other.describe()
                ),
            )),
        }
    }

    fn statement(&mut self, name: &'a str, line: usize) -> Result<Statement> {
        let found = self.next()?;
        match found.token {
            Token::Colon => {
                let value = self.value(name)?;
                let end = self.next()?;
                if end.token != Token::Semicolon {
                    return Err(self.error(
                        line,
                        format!(
                            "attribute `{name}` is not ended by `;` (found {} on line {})",
                            end.token.describe(),
                            end.line
                        ),
                    ));
                }
                Ok(Statement::Simple(Attribute {
                    name: name.to_string(),
                    value,
                    line,
                }))
            }
            Token::Open => {
                let values = self.arguments(name)?;
                let after = self.next()?;
                match after.token {
                    Token::Semicolon => Ok(Statement::Complex(ComplexAttribute {
                        name: name.to_string(),
                        values,
                        line,
                    })),
                    Token::BraceOpen => {
                        let names = values
                            .into_iter()
                            .map(|value| value.text().to_string())
                            .collect();
                        self.group_body(name, names, line).map(Statement::Group)
                    }
                    other => Err(self.error(
                        line,
                        format!(
                            "`{name}(...)` is followed by {} on line {}, not `;` or `{{`",
                            other.describe(),
                            after.line
                        ),
                    )),
                }
            }
            other => Err(self.error(
                found.line,
                format!(
                    "expected `:` or `(` after `{name}`, found {}",
                    other.describe()
                ),
            )),
        }
    }

    fn arguments(&mut self, name: &str) -> Result<Vec<Value>> {
        let mut values = Vec::new();
        if *self.peek()? == Token::Close {
            self.next()?;
            return Ok(values);
        }
        loop {
            values.push(self.value(name)?);
            let separator = self.next()?;
            match separator.token {
                Token::Comma => continue,
                Token::Close => return Ok(values),
                other => {
                    return Err(self.error(
                        separator.line,
                        format!(
                            "expected `,` or `)` in `{name}(...)`, found {}",
                            other.describe()
                        ),
                    ));
                }
            }
        }
    }

    fn group_body(&mut self, kind: &str, names: Vec<String>, line: usize) -> Result<Group> {
        let mut group = Group {
            kind: kind.to_string(),
            names,
            line,
            attributes: Vec::new(),
            complex_attributes: Vec::new(),
            groups: Vec::new(),
        };
        loop {
            let found = self.next()?;
            match found.token {
                Token::BraceClose => {
                    // Accept `};`, which some writers put at the end of a group.
                    if *self.peek()? == Token::Semicolon {
                        self.next()?;
                    }
                    return Ok(group);
                }
                Token::Word(name) => match self.statement(name, found.line)? {
                    Statement::Simple(attribute) => group.attributes.push(attribute),
                    Statement::Complex(attribute) => group.complex_attributes.push(attribute),
                    Statement::Group(subgroup) => group.groups.push(subgroup),
                },
                Token::End => {
                    bail!(
                        "{}:{}: group `{kind}` opened on line {line} is not closed before the end of the file",
                        self.source,
                        line
                    );
                }
                other => {
                    return Err(self.error(
                        found.line,
                        format!(
                            "expected an attribute, a group or `}}`, found {}",
                            other.describe()
                        ),
                    ));
                }
            }
        }
    }
}
