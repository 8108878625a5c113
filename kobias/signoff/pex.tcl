# Magic R-C extraction of a KLayout-built SG13G2 GDS, for kobias.signoff.pex (run by pex_magic).
#
# Run as: magic -dnull -noconsole -rcfile <kit magicrc> <run.tcl>
# where run.tcl sets these variables and then sources this file:
#   gds    GDS file to read (pex_flat's flat copy of the GDS as drawn: no PCell rebuilt)
#   top    top cell name
#   stage  "extract" (write the .ext files), "resist" (extresist: the .res.ext file, from
#          the .ext files on disk) or "netlist" (write the SPICE netlist)
#   rc     1 = R+C (extract: Magic's R-C substrate handling; netlist: with extresist's
#          networks, .res.ext), 0 = capacitance only
#   out    netlist file (stage netlist)
#   probes (stage extract, may be empty) file of "name x_um y_um" lines: the Magic
#          node under each point (Metal1, else Metal2) is written to $probes.out
#   pins   (stage extract, may be empty) Tcl list of the top's pin names (labels of
#          their nets): nets the extract stage's own extresist pass leaves out, and
#          names at which a probe's search ends (see below)
#
# The stages are separate Magic runs because kobias.signoff.pex_ext and pex_attach
# work on the .ext files between them:
#   extract -> pex_ext.place_npn: each npn13G2 device line's position is moved to the
#     centre of one of its emitter windows (see there: Magic records the lower-left
#     corner of the device's first tile, which for an npn13G2 placed mirrored is the
#     corner of a 45-degree tile that lies off the device, and extresist then takes
#     the substrate there for the device and builds networks on it);
#   resist -> pex_ext.repair_npn and pex_attach: the npn13G2 device lines (emitter
#     terminal, Nx, le/we; terminals onto the resistor networks in .res.ext): Magic's
#     tech file leaves the emitter on a floating contact node, and extresist cannot
#     place any npn13G2 terminal.
#
# extresist follows the tech's connectivity when it copies a net, and that connects the
# substrate ties (ptap, psd) to the well plane's pwell: the substrate ties' net (vss)
# got a network through the pwell sheet ('resist (pwell,digisub)/well 3000000', the
# kit's "average" 3 kohm/sq) in parallel with its metal, and the devices' substrate
# terminals on it. 'extresist skip' takes the well-plane and deep-well types out of
# extresist's copy of a net, so a network is the net's wiring: metal, vias, contacts
# and the poly and diffusion its contacts land on. (The bipolar base types pbase/npn
# and nbase/pnp stay: they are the base terminals' own tiles.)
#
# The cell is flat (flattened by KLayout, not by Magic): extresist builds networks
# only for the nets of the cell it works on, with the devices of that cell, so on
# the hierarchy (devices two levels down in PCells) no device sat on a network.
# Flattening in Magic itself puts a Via1 on top of a PCell's poly or diffusion
# contact and loses the connection (tool-chain notes); reading a GDS that KLayout
# flattened does not (checked against the schematic by check_extracted).

# ext2spice reads the .ext files only: the netlist stage loads no layout (on driver_n16
# the GDS read and load took 7 s of its 8, ext2spice 0.5 s; the netlist the same)
if {$stage ne "netlist"} {
    gds read $gds
    load $top
    select top cell
    extract path .
}

if {$stage eq "extract"} {
    if {$rc} {
        # 'do resistance' (full R-C) prepares the substrate as extresist needs it, which
        # changes nodes' capacitance in the .ext (without it, 15 capacitors of driver_n16's
        # netlist went from 7.18 to 7.02 fF), so it stays. It also runs extresist on
        # every net after 'extract all', into a .res.ext that stage resist replaces (its
        # networks need pex_ext.place_npn first): 86 s of the 89.6 s 'extract all' took
        # on driver_n16, nearly all of it on vss. So that pass leaves out the pins' nets,
        # the big ones (5.2 s with vss left out, the .ext's lines the same)
        extract do resistance
        foreach pin $pins {
            extresist ignore $pin
        }
    }
    extract all
    if {$probes ne ""} {
        # getnode follows the whole net from the point and returns the best name it
        # saw. In this flat cell the net is one Magic node, named after its label when
        # it has one, so a search may end at the first tile named after a pin
        # ('getnode abort'). The full search of vss took 17 s a probe on driver_n16,
        # 0.25 s ending at 'vss' (all 66 names the same); pex_ext.repair_npn checks
        # each name against the .ext's device terminals and nodes
        foreach pin $pins {
            getnode abort $pin
        }
        set fin [open $probes r]
        set fout [open $probes.out w]
        while {[gets $fin line] >= 0} {
            lassign $line name x y
            box position ${x}um ${y}um
            box size 0.01um 0.01um
            set node ""
            foreach layers {allm1 allm2} {
                select clear
                select area $layers
                catch {set node [getnode]}
                if {$node ne ""} break
            }
            puts $fout "$name $node"
        }
        close $fin
        close $fout
        select clear
    }
} elseif {$stage eq "resist"} {
    ext2sim labels on
    ext2sim
    foreach t {pwell nwell dnwell digisub} {
        extresist skip $t
    }
    extresist tolerance 10
    extresist all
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
    ext2spice -o $out $top
}
quit -noprompt
