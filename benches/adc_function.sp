Whole ADC at 800 kS/s: sine, full-scale steps and burst
* --------------------------------------------------------------------------
* adc_function.sp    Whole ADC, 800 kS/s, sine, steps and burst
* --------------------------------------------------------------------------

.include $ROOT/spice/cietrak_core.spice
.include $ROOT/build/stimulus/adc_function.inc
.include $ROOT/benches/adc_harness.spice

.end
