# routed ldo_seq as Verilog with its tap and fill cells, for simulation and LVS
read_db $::env(SEQ_ODB)
write_verilog $::env(SEQ_VERILOG)
