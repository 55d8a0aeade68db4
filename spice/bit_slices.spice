* --------------------------------------------------------------------------
* bit_slices.spice    One side's sample switches and bottom-plate drivers
* --------------------------------------------------------------------------

.include sample_switch.spice
.include dac_driver.spice

.subckt bit_slices VIN B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BD
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 SAMPLE_ON EN ENB FAST FASTB VREF VDD VSS

* ---- Sample switches -------------------------------------------------------

xs9  VIN B9 SAMPLE_ON VDD VSS sample_switch weight=512
xs8  VIN B8 SAMPLE_ON VDD VSS sample_switch weight=256
xs7  VIN B7 SAMPLE_ON VDD VSS sample_switch weight=128
xs6  VIN B6 SAMPLE_ON VDD VSS sample_switch weight=64
xs5  VIN B5 SAMPLE_ON VDD VSS sample_switch weight=32
xs4  VIN B4 SAMPLE_ON VDD VSS sample_switch weight=16
xs3  VIN B3 SAMPLE_ON VDD VSS sample_switch weight=8
xs2  VIN B2 SAMPLE_ON VDD VSS sample_switch weight=4
xs1  VIN B1 SAMPLE_ON VDD VSS sample_switch weight=2
xs0  VIN B0 SAMPLE_ON VDD VSS sample_switch weight=1
xsd  VIN BD SAMPLE_ON VDD VSS sample_switch weight=1

* ---- Drivers ----------------------------------------------------------------
* The dummy bit's input is tied high, so its plate sits at VSS in every bit
* cycle.

xd9  D9  EN ENB FAST FASTB B9 VREF VDD VSS dac_driver weight=512
xd8  D8  EN ENB FAST FASTB B8 VREF VDD VSS dac_driver weight=256
xd7  D7  EN ENB FAST FASTB B7 VREF VDD VSS dac_driver weight=128
xd6  D6  EN ENB FAST FASTB B6 VREF VDD VSS dac_driver weight=64
xd5  D5  EN ENB FAST FASTB B5 VREF VDD VSS dac_driver weight=32
xd4  D4  EN ENB FAST FASTB B4 VREF VDD VSS dac_driver weight=16
xd3  D3  EN ENB FAST FASTB B3 VREF VDD VSS dac_driver weight=8
xd2  D2  EN ENB FAST FASTB B2 VREF VDD VSS dac_driver weight=4
xd1  D1  EN ENB FAST FASTB B1 VREF VDD VSS dac_driver weight=2
xd0  D0  EN ENB FAST FASTB B0 VREF VDD VSS dac_driver weight=1
xdd  VDD EN ENB FAST FASTB BD VREF VDD VSS dac_driver weight=1

.ends bit_slices
