Whole ADC at 32 kS/s on the steepest stretch of the ECG
* --------------------------------------------------------------------------
* adc_ecg.sp    Whole ADC, 32 kS/s, ECG R downstroke
* --------------------------------------------------------------------------

.include $ROOT/spice/cietrak_core.spice
.include $ROOT/build/stimulus/adc_ecg.inc
.include $ROOT/benches/adc_harness.spice

.end
