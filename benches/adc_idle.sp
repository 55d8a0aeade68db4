Whole ADC at 32 kS/s, idle between samples
* --------------------------------------------------------------------------
* adc_idle.sp    Whole-ADC bench at 32 kS/s, idle between samples
* --------------------------------------------------------------------------

.include $ROOT/spice/cietrak_core.spice
.include $ROOT/build/stimulus/adc_idle.inc
.include $ROOT/benches/adc_harness.spice

.end
