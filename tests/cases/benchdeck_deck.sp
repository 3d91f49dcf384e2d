benchdeck test deck: a parameter to replace, a leaf to drop and a file to inline
.param nconv = 16
.param tshift = 0
.include spice/cdac.spice
.include tests/cases/benchdeck_inline.inc
.end
