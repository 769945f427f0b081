pub mod random;
pub mod ratio;
pub mod sample;
