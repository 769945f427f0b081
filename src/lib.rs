pub mod benchmark;
pub mod histograms;
pub mod variation;

pub mod arcs;
pub mod characterise;
pub mod jobs;
pub mod liberty;
pub mod measure;

pub mod deck;
pub mod kit;
pub mod ngspice;
pub mod scratch;
pub mod stats;
