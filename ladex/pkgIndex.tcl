# Ladex package index

package ifneeded ladex::gmidbuild 1.0 [list source [file join $dir gmidbuild.tcl]]
package ifneeded ladex::gmid 1.0 [list source [file join $dir gmid.tcl]]
package ifneeded ladex::loop 1.0 [list source [file join $dir loop.tcl]]
package ifneeded ladex::size 1.0 [list source [file join $dir size.tcl]]
package ifneeded ladex::netlist 1.0 [list source [file join $dir netlist.tcl]]
package ifneeded ladex::kit 1.0 [list source [file join $dir kit.tcl]]
package ifneeded ladex::operating 1.0 [list source [file join $dir operating.tcl]]
