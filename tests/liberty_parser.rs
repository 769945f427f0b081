use std::path::PathBuf;

use invarro::kit::liberty::{self, Value};

fn case(name: &str) -> (String, String) {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/liberty")
        .join(name);
    let text = std::fs::read_to_string(&path)
        .unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    (text, name.to_string())
}

#[test]
fn unclosed_group_names_its_line() {
    let (text, source) = case("unclosed_group.lib");
    let error = liberty::parse(&text, &source).unwrap_err().to_string();
    assert!(error.starts_with("unclosed_group.lib:1:"), "{error}");
    assert!(error.contains("not closed"), "{error}");
}

#[test]
fn attribute_without_semicolon_names_its_line() {
    let (text, source) = case("missing_semicolon.lib");
    let error = liberty::parse(&text, &source).unwrap_err().to_string();
    assert!(error.starts_with("missing_semicolon.lib:3:"), "{error}");
    assert!(error.contains("voltage_unit"), "{error}");
}

#[test]
fn other_syntax_errors_name_their_line() {
    let cases = [
        ("library (x) {\n  a : 1;\n  b : ;\n}\n", "x.lib:3:"),
        ("library (x) {\n  a : 1;\n  b (1, 2) c;\n}\n", "x.lib:3:"),
        ("library (x) {\n  a : \"open;\n}\n", "x.lib:2:"),
        ("library (x) {\n  /* open\n}\n", "x.lib:2:"),
        ("library (x) {\n  a : 1; \\ b : 2;\n}\n", "x.lib:2:"),
        ("library (x) {\n}\n}\n", "x.lib:3:"),
        ("library (x) {\n  index_1(\"1, 2\" \"3\");\n}\n", "x.lib:2:"),
    ];
    for (text, location) in cases {
        let error = liberty::parse(text, "x.lib").unwrap_err().to_string();
        assert!(error.starts_with(location), "{text:?} gave {error}");
    }
}

#[test]
fn comments_continuations_and_defines() {
    let (text, source) = case("syntax.lib");
    let library = liberty::parse(&text, &source).unwrap();
    assert_eq!(library.kind, "library");
    assert_eq!(library.name(), Some("syntax"));

    let define = library.complex("define").unwrap();
    let words: Vec<&str> = define.values.iter().map(Value::text).collect();
    assert_eq!(words, ["sim_opt", "timing", "string"]);
    assert_eq!(define.line, 2);

    assert_eq!(
        library.complex("technology").unwrap().values,
        [Value::Quoted("cmos".to_string())]
    );
    assert_eq!(
        library.attribute("delay_model").unwrap().value,
        Value::Bare("table_lookup".to_string())
    );
    assert_eq!(library.text("default_wire_load_mode").unwrap(), "top");
    assert_eq!(
        library.number("slew_upper_threshold_pct_fall").unwrap(),
        80.0
    );
    assert_eq!(
        library
            .attribute("slew_upper_threshold_pct_fall")
            .unwrap()
            .line,
        9
    );
    assert!(library.number("delay_model").is_err());
    assert!(
        library
            .text("time_unit")
            .unwrap_err()
            .to_string()
            .contains("time_unit")
    );

    let load = library.complex("capacitive_load_unit").unwrap();
    assert_eq!(load.values[0].number(), Some(1.0));
    assert_eq!(load.values[1].text(), "pf");

    let cell = library.subgroup("cell", "buffer").unwrap();
    assert_eq!(cell.line, 14);
    assert_eq!(cell.number("area").unwrap(), 3.7536);
    let table = &cell
        .subgroup("pin", "Y")
        .unwrap()
        .subgroups("timing")
        .next()
        .unwrap()
        .groups[0];
    assert_eq!(table.kind, "cell_rise");
    assert_eq!(table.names, ["del_1_2_3"]);
    assert_eq!(table.numbers("index_1").unwrap(), [0.01, 0.5]);
    assert_eq!(table.numbers("index_2").unwrap(), [0.001, 0.01, 0.1]);
    assert_eq!(
        table.complex("values").unwrap().rows().unwrap(),
        [vec![1.0, 2.0, 3.0], vec![4.0, 5.0, 6.0]]
    );
    assert_eq!(table.complex("values").unwrap().line, 24);
}
