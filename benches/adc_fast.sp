Whole ADC at 800 kS/s across a 10 kHz zero crossing
* --------------------------------------------------------------------------
* adc_fast.sp    Whole ADC, 800 kS/s, 10 kHz zero crossing
* --------------------------------------------------------------------------

.include $ROOT/spice/cietrak_core.spice
.include $ROOT/build/stimulus/adc_fast.inc
.include $ROOT/benches/adc_harness.spice

.end
