# Magic R+C extraction of one cell (flattened). Fields: @GDS@ @TOP@ @OUT@ @WORK@
gds read @GDS@
load @TOP@
select top cell
cd @WORK@
extract path @WORK@
flatten @TOP@_flat
load @TOP@_flat
cellname delete @TOP@
cellname rename @TOP@_flat @TOP@
load @TOP@
select top cell
extract do local
extract do capacitance
extract do coupling
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o @OUT@
quit -noprompt
