.subckt hopewell_channel VDD VSS VREF INP INN MODE SETTLE CLK SAMPLE_TOP SAMPLE_IN
+ B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 COMP

* REFERENCE AND BIAS
XBIAS VDD VSS VREF VCM VLNA IB_LNA IB_DRV bias_ref

* LNA
XLNA VDD VSS INP INN OUT VLNA IB_LNA MODE SETTLE lna

* ADC DRIVER
XDRV VDD VSS OUT ADC_IN IB_DRV adc_driver

* SAR ADC
XDAC VDD VSS VREF VCM ADC_IN TOP SAMPLE_TOP SAMPLE_IN B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 cdac
XCMP VDD VSS VCM TOP CLK COMP COMP_B comparator

* WIRING
COUT OUT VSS 30f        $ wire estimate, LNA to driver
CADC ADC_IN VSS 60f     $ wire estimate, driver to array bottom switches
CVCM VCM VSS 40f        $ wire estimate, divider tap to array and comparator
CCOMP COMP VSS 10f      $ wire estimate, comparator to controller
.ends hopewell_channel
