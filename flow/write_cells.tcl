# Routed netlist with supplies and every placed cell, fill included, for the supply bench
read_db $::env(RESULTS)/6_final.odb
write_verilog -include_pwr_gnd $::env(RESULTS)/6_final_cells.v
