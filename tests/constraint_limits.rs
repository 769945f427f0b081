mod common;

use invarro::characterise::run;

// A search that runs out of halvings fails its arc and leaves its cell out with the reason, while
// the other cell is written. The cache is the sample's own, so the timing jobs it shares with
// `invarro characterise cells/sample.toml` are simulated once.
#[test]
fn a_search_past_its_halvings_leaves_the_flop_out() {
    let mut options = common::options("constraint_limits");
    let text = std::fs::read_to_string(&options.cell_list).unwrap();
    assert!(text.contains("halvings = 24"), "{text}");
    std::fs::write(&options.cell_list, text.replacen("halvings = 24", "halvings = 2", 1)).unwrap();
    options.cache = common::root().join("build/cache");
    options.jobs = 2;

    let outcome = run(&options).unwrap();
    assert_eq!(outcome.left_out.len(), 1, "{:?}", outcome.left_out);
    let (cell, reason) = &outcome.left_out[0];
    assert_eq!(cell, "sky130_fd_sc_hd__dfrtp_4");
    assert!(reason.contains("halvings"), "{reason}");

    let library = std::fs::read_to_string(&outcome.library).unwrap();
    assert!(library.contains("cell (\"sky130_fd_sc_hd__inv_1\")"));
    assert!(!library.contains("cell (\"sky130_fd_sc_hd__dfrtp_4\")"));
    assert!(library.contains("Left out: sky130_fd_sc_hd__dfrtp_4"));
}
