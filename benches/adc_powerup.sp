Whole ADC at 800 kS/s from power-up
* --------------------------------------------------------------------------
* adc_powerup.sp    Whole ADC, 800 kS/s, supplies ramped from 0 V
* --------------------------------------------------------------------------

.include $ROOT/spice/cietrak_core.spice
.include $ROOT/build/stimulus/adc_powerup.inc
.include $ROOT/benches/adc_harness.spice

.end
