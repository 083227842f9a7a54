* system bias source, a kit pmos mirror from vdd
isystem bias_gate 0 10u
xmbias_diode bias_gate bias_gate vdd vdd sg13_lv_pmos w=4u l=2u $ long channel for a stiff copy
xmbias_copy ibias bias_gate vdd vdd sg13_lv_pmos w=4u l=2u $ twin of the diode
