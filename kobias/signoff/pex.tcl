# Magic R-C extraction of a KLayout-built SG13G2 GDS, for kobias.signoff.pex.
#
# Run as: magic -dnull -noconsole -rcfile <kit magicrc> <run.tcl>
# where run.tcl sets these variables and then sources this file:
#   gds    GDS file to read
#   top    top cell name
#   stage  "extract" (write .ext files) or "netlist" (write the SPICE netlist)
#   rc     1 = extract resistance too (extresist), 0 = capacitance only
#   out    netlist file (stage netlist)
#
# The two stages are separate Magic runs because kobias.signoff.pex repairs the
# npn13G2 device lines in the .ext files between them (emitter terminal, Nx,
# le/we): Magic's tech file leaves the emitter on a floating contact node.
#
# The hierarchy is extracted as drawn (no flatten): flattening in Magic puts a
# Via1 on top of a PCell's poly or diffusion contact, where Magic has no stacked
# contact type, and the connection is lost. The netlist is flattened instead
# (ext2spice hierarchy off).

gds read $gds
load $top
select top cell
extract path .

if {$stage eq "extract"} {
    if {$rc} {
        extract do resistance
    }
    extract all
    if {$rc} {
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
    }
} else {
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice format ngspice
    ext2spice cthresh 0
    if {$rc} {
        ext2spice extresist on
    } else {
        ext2spice extresist off
    }
    ext2spice -o $out
}
quit -noprompt
