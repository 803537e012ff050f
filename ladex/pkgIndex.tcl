# Ladex package index

package ifneeded ladex::gmidbuild 1.0 [list source [file join $dir gmidbuild.tcl]]
package ifneeded ladex::gmid 1.0 [list source [file join $dir gmid.tcl]]
