pub mod grids;
pub mod header;
pub mod lef;
pub mod liberty;
