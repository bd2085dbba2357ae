# coordsize: one stage of the 1-1-1 MASH delta-sigma TDC, specification to signed-off cells.
package ifneeded coordsize 0.1 [list source [file join $dir coordsize.tcl]]
