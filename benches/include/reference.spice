* SUPPLY AND REFERENCE
* The chip's reference is a PMOS mirror output on its own supply. Its output
* resistance makes the pin current differ from 8 uA, so viref measures what
* really flows in.
vdd VDD 0 {vdd}
vrefsupply REFSUPPLY 0 {vdd}
.param reference_current = 8u
iref REFGATE 0 {reference_current}
xref_diode REFGATE REFGATE REFSUPPLY REFSUPPLY sg13_lv_pmos w=4u l=4u ng=1 m=1
xref_out REFOUT REFGATE REFSUPPLY REFSUPPLY sg13_lv_pmos w=4u l=4u ng=1 m=1
c_iref REFOUT 0 0.2p
viref REFOUT IREF 0
