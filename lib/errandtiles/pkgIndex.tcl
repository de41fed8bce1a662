# ------------------------------------------------------------------------------
# pkgIndex.tcl
# Package index of errandtiles
# ------------------------------------------------------------------------------

package ifneeded errandtiles 0.1 [list source [file join $dir errandtiles.tcl]]
