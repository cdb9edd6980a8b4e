# Devices and nets of the routed GDS for LVS
# Capacitance, coupling and resistance stay off: LVS needs none of them, and with Magic's
# defaults this extraction had not finished after ten minutes.

gds read $::env(LVS_GDS)
load newt_seq
select top cell
extract path $::env(LVS_DIR)
extract do local
extract no capacitance
extract no coupling
extract no resistance
extract no adjustment
extract all
ext2spice lvs
ext2spice -o $::env(LVS_LAYOUT)
quit -noprompt
