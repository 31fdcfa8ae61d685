package ifneeded dartune::gds 1.0 [list source [file join $dir gds.tcl]]
package ifneeded dartune::rules 1.0 [list source [file join $dir rules.tcl]]
