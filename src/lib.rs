pub mod arcs;
pub mod deck;
pub mod jobs;
pub mod kit;
pub mod liberty;
pub mod measure;
pub mod ngspice;
