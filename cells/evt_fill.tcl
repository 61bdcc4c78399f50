# evt_fill_1, evt_fill_2 and evt_fill_4 generator

source [file join [file dirname [file normalize [info script]]] common.tcl]

foreach sites {1 2 4} {
    cell::generate evt_fill_$sites $sites {
        property LEFclass "CORE SPACER"
    }
}
exit 0
