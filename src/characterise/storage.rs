use anyhow::{Context, Result};

use crate::arcs::{ClockGateDescription, Description};
use crate::arcs::function::{Function, STATE, STATE_INVERTED, assignments};
use crate::liberty::model::{ClockGate, Ff, Latch, Level, Statetable, StatetableRow};

/// The storage groups of a cell as Liberty holds them. Each of our kinds has one at most.
#[derive(Debug, Clone, Default)]
pub struct Storage {
    pub ff: Option<Ff>,
    pub latch: Option<Latch>,
    pub clock_gate: Option<ClockGate>,
}

pub fn storage(description: &Description) -> Result<Storage> {
    let ff = description.ff.as_ref().map(|ff| Ff {
        state: STATE.into(),
        state_inverted: STATE_INVERTED.into(),
        clocked_on: ff.clocked_on.clone(),
        next_state: ff.next_state.clone(),
        clear: ff.clear.clone(),
        preset: ff.preset.clone(),
    });
    let latch = description.latch.as_ref().map(|latch| Latch {
        state: STATE.into(),
        state_inverted: STATE_INVERTED.into(),
        data_in: latch.data_in.clone(),
        enable: latch.enable.clone(),
    });
    let clock_gate = match &description.clock_gate {
        Some(gate) => Some(clock_gate(gate).with_context(|| format!("{}: clock gate", description.name))?),
        None => None,
    };
    Ok(Storage { ff, latch, clock_gate })
}

/// The gate's latch node follows the enable while the clock is low and holds with the clock
/// high, so the statetable has one row for each level of the enable inputs and one hold row.
fn clock_gate(gate: &ClockGateDescription) -> Result<ClockGate> {
    let enable = Function::parse(&gate.enable)?;
    let enables: Vec<String> = std::iter::once(gate.enable_pin.clone()).chain(gate.test_pin.clone()).collect();

    let mut rows = Vec::new();
    for levels in assignments(&enables) {
        let mut inputs = vec![Level::Low];
        inputs.extend(enables.iter().map(|name| Level::of(levels[name])));
        rows.push(StatetableRow { inputs, present: vec![Level::Any], next: vec![Level::of(enable.eval(&levels)?)] });
    }
    let mut hold = vec![Level::High];
    hold.extend(enables.iter().map(|_| Level::Any));
    rows.push(StatetableRow { inputs: hold, present: vec![Level::Any], next: vec![Level::Unchanged] });

    let mut inputs = vec![gate.clock_pin.clone()];
    inputs.extend(enables);
    Ok(ClockGate {
        clock_pin: gate.clock_pin.clone(),
        enable_pin: gate.enable_pin.clone(),
        test_pin: gate.test_pin.clone(),
        output_pin: gate.output_pin.clone(),
        node: STATE.into(),
        statetable: Statetable { inputs, nodes: vec![STATE.into()], rows },
    })
}
