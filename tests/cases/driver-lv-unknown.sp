lv pair case with a subcircuit that is not defined
xtop pin pout vdd missing_cell
