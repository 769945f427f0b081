pub mod ffi;
pub mod session;

pub use session::{Session, resident_bytes};
