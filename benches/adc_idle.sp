Whole ADC at 32 kS/s, idle between samples
* --------------------------------------------------------------------------
* adc_idle.sp    Whole ADC, 32 kS/s, idle current
* --------------------------------------------------------------------------

.include $ROOT/spice/cietrak_core.spice
.include $ROOT/build/stimulus/adc_idle.inc
.include $ROOT/benches/adc_harness.spice

.end
