* disrev top cell: regulated -1.0 V rail

.subckt negpump vdd vss vneg vref clk en

* clock generator and phase drivers
xclkgen clk en req nbias pha phb gta gtb gga ggb dis vdd vss clkgen
xdrvpha pha pha_in vdd vss driver
xdrvphb phb phb_in vdd vss driver
xdrvgta gta gta_in vdd vss driver
xdrvgtb gtb gtb_in vdd vss driver
xdrvgga gga gga_in vdd vss driver
xdrvggb ggb ggb_in vdd vss driver

* pump core and output clamp; both output switches meet on vneg here
xcore pha_in phb_in gta_in gtb_in gga_in ggb_in vneg vneg vdd vss pumpcore
xclamp dis vneg vref vdd vss clamp
xoutcap vneg vss outcap

* regulation loop
xdivider vref fb vneg vss divider
xcomparator fb vref en req nbias vdd vss comparator

.ends negpump
