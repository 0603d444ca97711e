# Stand-in ngspice for the model bench tests

# Pick one slip with FAKE_MODEL: silent (prints nothing, writes nothing), garbled (a figure
# that is not a number), error (an ngspice error line) or nodata (figures but no sweep table)
set mode $env(FAKE_MODEL)
set deck [lindex $argv end]

switch -- $mode {
    silent {
    }
    garbled {
        puts "if_cm = 0.6x5"
        puts "rf_bias = 0.44"
    }
    error {
        puts "Error: unknown subckt: xcore gm_core"
    }
    nodata {
        puts "if_cm = 6.4856e-01"
        puts "rf_bias = 4.4218e-01"
    }
}
exit 0
