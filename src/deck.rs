use std::path::Path;

use anyhow::{Context, Result, bail};

/// A deck template from decks/, with `{{name}}` fields.
pub struct Template {
    pub name: String,
    pub text: String,
}

impl Template {
    pub fn read(dir: &Path, name: &str) -> Result<Template> {
        let path = dir.join(name);
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read deck template {}", path.display()))?;
        Ok(Template { name: name.to_string(), text })
    }

    /// Fills every field; a field without a value, or a value without a field, is an error.
    pub fn render(&self, fields: &[(&str, String)]) -> Result<String> {
        let mut text = self.text.clone();
        for (name, value) in fields {
            let marker = format!("{{{{{name}}}}}");
            if !text.contains(&marker) {
                bail!("deck template {} has no field {name}", self.name);
            }
            text = text.replace(&marker, value.trim_end_matches('\n'));
        }
        if let Some(start) = text.find("{{") {
            let field: String = text[start..].chars().take_while(|&c| c != '\n').collect();
            bail!("deck template {} left {field} unfilled", self.name);
        }
        Ok(text)
    }
}

/// The file that an `.include` or `.inc` line names, quotes removed.
pub fn include_target(line: &str) -> Option<String> {
    let text = line.trim_start();
    let keyword = text.split_whitespace().next()?;
    if !keyword.eq_ignore_ascii_case(".include") && !keyword.eq_ignore_ascii_case(".inc") {
        return None;
    }

    let rest = text[text.find(char::is_whitespace)?..].trim_start();
    let target = match rest.chars().next()? {
        quote @ ('"' | '\'') => rest[1..].split(quote).next()?,
        _ => rest.split_whitespace().next()?,
    };
    (!target.is_empty()).then(|| target.to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn include_targets() {
        assert_eq!(
            include_target(".include \"/a b/c.spice\"").as_deref(),
            Some("/a b/c.spice")
        );
        assert_eq!(
            include_target("  .INC '/x.spice' extra").as_deref(),
            Some("/x.spice")
        );
        assert_eq!(
            include_target(".include models/y.spice").as_deref(),
            Some("models/y.spice")
        );
        assert_eq!(include_target(".includes"), None);
        assert_eq!(include_target(".includes x.spice"), None);
        assert_eq!(include_target(".lib /x.spice tt"), None);
        assert_eq!(include_target("r1 a b 1k"), None);
    }

    #[test]
    fn fields_filled_and_checked() {
        let template = Template { name: "t.sp".into(), text: "* {{cell}}\nx1 {{ports}}\n.end\n".into() };
        let deck = template.render(&[("cell", "inv".into()), ("ports", "a y\n".into())]).unwrap();
        assert_eq!(deck, "* inv\nx1 a y\n.end\n");
        assert!(template.render(&[("cell", "inv".into())]).is_err());
        assert!(template.render(&[("cell", "inv".into()), ("ports", "a".into()), ("nokit", "x".into())]).is_err());
    }
}
