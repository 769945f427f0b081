pub mod random;
pub mod sample;
