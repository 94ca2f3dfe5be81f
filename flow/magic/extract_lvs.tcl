# Magic LVS extraction of one cell. Fields: @GDS@ @TOP@ @OUT@ @WORK@
gds read @GDS@
load @TOP@
select top cell
cd @WORK@
extract path @WORK@
extract do local
extract all
ext2spice lvs
ext2spice -o @OUT@
quit -noprompt
