* pool case: an include file that does not exist
.include no_such_file.spice
V1 top 0 dc 1
R1 top 0 1k
.control
op
.endc
.end
