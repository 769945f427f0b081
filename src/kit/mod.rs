pub mod header;
pub mod liberty;
