use std::env;
use std::path::Path;

fn main() {
    println!("cargo::rerun-if-env-changed=NGSPICE_LIB_DIR");
    println!("cargo::rerun-if-changed=build.rs");

    let dir = env::var("NGSPICE_LIB_DIR").unwrap_or_else(|_| "/usr/local/lib".to_string());
    let library = Path::new(&dir).join("libngspice.so");
    if !library.exists() {
        panic!(
            "{} not found; install ngspice with --with-ngshared or point NGSPICE_LIB_DIR at it",
            library.display()
        );
    }

    println!("cargo::rustc-link-search=native={dir}");
    println!("cargo::rustc-link-lib=dylib=ngspice");
    println!("cargo::rustc-link-arg=-Wl,-rpath,{dir}");
}
