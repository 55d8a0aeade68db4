Whole ADC at 800 kS/s in second order: sine, full-scale steps and burst
* --------------------------------------------------------------------------
* adc_second.sp    Whole ADC, 800 kS/s, second order
* --------------------------------------------------------------------------

.include $ROOT/spice/cietrak_core.spice
.include $ROOT/build/stimulus/adc_second.inc
.include $ROOT/benches/adc_harness.spice

.end
