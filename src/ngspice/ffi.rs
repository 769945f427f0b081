//! Hand-written bindings for sharedspice.h (ngspice 45).

use std::os::raw::{c_char, c_int, c_short, c_void};

#[repr(C)]
#[derive(Debug, Clone, Copy)]
pub struct NgComplex {
    pub cx_real: f64,
    pub cx_imag: f64,
}

#[repr(C)]
pub struct VectorInfo {
    pub v_name: *mut c_char,
    pub v_type: c_int,
    pub v_flags: c_short,
    pub v_realdata: *mut f64,
    pub v_compdata: *mut NgComplex,
    pub v_length: c_int,
}

#[repr(C)]
pub struct VecValues {
    pub name: *mut c_char,
    pub creal: f64,
    pub cimag: f64,
    pub is_scale: bool,
    pub is_complex: bool,
}

#[repr(C)]
pub struct VecValuesAll {
    pub veccount: c_int,
    pub vecindex: c_int,
    pub vecsa: *mut *mut VecValues,
}

#[repr(C)]
pub struct VecInfo {
    pub number: c_int,
    pub vecname: *mut c_char,
    pub is_real: bool,
    pub pdvec: *mut c_void,
    pub pdvecscale: *mut c_void,
}

#[repr(C)]
pub struct VecInfoAll {
    pub name: *mut c_char,
    pub title: *mut c_char,
    pub date: *mut c_char,
    pub r#type: *mut c_char,
    pub veccount: c_int,
    pub vecs: *mut *mut VecInfo,
}

// Sizes as gcc lays out sharedspice.h on 64-bit Linux
#[cfg(target_pointer_width = "64")]
const _: () = {
    use std::mem::{offset_of, size_of};
    assert!(size_of::<NgComplex>() == 16);
    assert!(size_of::<VectorInfo>() == 40);
    assert!(offset_of!(VectorInfo, v_length) == 32);
    assert!(size_of::<VecValues>() == 32);
    assert!(size_of::<VecValuesAll>() == 16);
    assert!(size_of::<VecInfo>() == 40);
    assert!(size_of::<VecInfoAll>() == 48);
};

// Callbacks
pub type SendChar = unsafe extern "C" fn(text: *mut c_char, id: c_int, user: *mut c_void) -> c_int;
pub type SendStat =
    unsafe extern "C" fn(status: *mut c_char, id: c_int, user: *mut c_void) -> c_int;
pub type ControlledExit = unsafe extern "C" fn(
    status: c_int,
    immediate: bool,
    quit: bool,
    id: c_int,
    user: *mut c_void,
) -> c_int;
pub type SendData = unsafe extern "C" fn(
    values: *mut VecValuesAll,
    count: c_int,
    id: c_int,
    user: *mut c_void,
) -> c_int;
pub type SendInitData =
    unsafe extern "C" fn(info: *mut VecInfoAll, id: c_int, user: *mut c_void) -> c_int;
pub type BgThreadRunning =
    unsafe extern "C" fn(running: bool, id: c_int, user: *mut c_void) -> c_int;

unsafe extern "C" {
    pub fn ngSpice_Init(
        printfcn: Option<SendChar>,
        statfcn: Option<SendStat>,
        ngexit: Option<ControlledExit>,
        sdata: Option<SendData>,
        sinitdata: Option<SendInitData>,
        bgtrun: Option<BgThreadRunning>,
        user_data: *mut c_void,
    ) -> c_int;

    pub fn ngSpice_Circ(circarray: *mut *mut c_char) -> c_int;
    pub fn ngSpice_Command(command: *mut c_char) -> c_int;
    pub fn ngGet_Vec_Info(vecname: *mut c_char) -> *mut VectorInfo;

    pub fn ngSpice_CurPlot() -> *mut c_char;
    pub fn ngSpice_AllPlots() -> *mut *mut c_char;
    pub fn ngSpice_AllVecs(plotname: *mut c_char) -> *mut *mut c_char;
}
