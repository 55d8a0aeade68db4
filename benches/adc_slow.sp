Whole ADC at 32 kS/s across a 1 kHz zero crossing
* --------------------------------------------------------------------------
* adc_slow.sp    Whole ADC, 32 kS/s, 1 kHz zero crossing
* --------------------------------------------------------------------------

.include $ROOT/spice/cietrak_core.spice
.include $ROOT/build/stimulus/adc_slow.inc
.include $ROOT/benches/adc_harness.spice

.end
