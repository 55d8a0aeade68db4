Whole ADC at 800 kS/s with RST_N pulsed in the middle of a search
* --------------------------------------------------------------------------
* adc_reset.sp    Whole ADC, 800 kS/s, reset in a search
* --------------------------------------------------------------------------

.include $ROOT/spice/cietrak_core.spice
.include $ROOT/build/stimulus/adc_reset.inc
.include $ROOT/benches/adc_harness.spice

.end
