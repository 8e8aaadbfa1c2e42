# Write the routed block's netlist as CDL (stdcell CDL + our views/cdl), for the kit LVS.
#   ODB CDLS OUT (environment)
read_db $::env(ODB)
write_cdl -masters $::env(CDLS) $::env(OUT)
