# PIXEL EXTRACTION WITH DISTRIBUTED JUNCTIONS
# ext2spice without -d gives a transistor whose source and drain share a node
# the diffusion area of the whole node, on top of what the node's other
# devices are given. On INV1's input that counts the reset dummy's diffusion
# twice. With -d each terminal gets its own share.
crashbackups stop
drc off
gds read pixel.gds
load pixel
select top cell
expand

# ports in the schematic's order
set index 0
foreach name {E STIM STIMEN STIMENB PRST PRSTB BOOSTB SEL VPR PBA COL VDDP VDD VSS} {
    findlabel $name
    port make [incr index]
}
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -d -o pixel_distributed.spice
quit -noprompt
