pub mod draws;
pub mod facts;
pub mod floor;
pub mod global;
pub mod report;
pub mod sample_floor;
pub mod sensitivity;
