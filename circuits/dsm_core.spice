* Delta-sigma modulator core
.subckt dsm_core VDD VSS INP INN REFP REFN CLK TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL BS VCM

* Bias, references and clocks
XBIAS VDD VSS REFP REFN VCM VCMX IB1 IB2 ITRIM bias_gen
XPH VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB CLKC phase_gen

* Input selection
XMUX VDD VSS INP INN CAL VCM MXP MXN input_mux

* First integrator
XSC1 VDD VSS MXP MXN REFP REFN VCMX VCM BIT BITB P1 P1B P1D P1DB P2 P2B P2D P2DB INT2P INT2N SUM1P SUM1N INT1P INT1N sc_int1
XOTA1 VDD VSS SUM1N SUM1P INT1P INT1N VCM IB1 DINP DINN P1 P1B P2 P2B CM1 CM1 ota1
XTRIM VDD VSS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ITRIM DINP DINN trim_dac

* Second integrator
XSC2 VDD VSS INT1P INT1N REFP REFN VCM BIT BITB P1 P1B P1D P1DB P2 P2B P2D P2DB SUM2P SUM2N INT2P INT2N sc_int2
XOTA2 VDD VSS SUM2N SUM2P INT2P INT2N VCM IB2 P1 P1B P2 P2B CM2 CM2 ota2

* Quantizer
XCMP VDD VSS INT2P INT2N CLKC BS BIT BITB comparator
.ends dsm_core
