tomtit-lane datasheet
=====================

The receive slice converts the photocurrent of one photodiode into 10 GBd NRZ data. A shunt-feedback TIA with a matched dummy input drives a cap_cmim and rppd high-pass filter, which turns every transition into a pulse. A three-stage limiting amplifier with an offset trim DAC raises the pulses, and a CML latch with a DAC-set hysteresis threshold restores NRZ. Four half-rate samplers on two phase interpolators take data and edge samples, two CML 1:4 demultiplexers and an edge retime bring them to 1.25 GHz, and CML-to-CMOS converters with sg13_lv flip-flops hand them to the CMOS domain.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - in
     - input
     - photodiode anode; the photocurrent flows into the pin
   * - ckip, ckin, ckqp, ckqn
     - input
     - 5 GHz quadrature clocks at collector level, 300 mV single-ended
   * - iref
     - input
     - 100 uA reference current into the pin
   * - off5..off0
     - input
     - offset trim code, CMOS levels
   * - thr5..thr0
     - input
     - hysteresis threshold code, CMOS levels
   * - pi5..pi0
     - input
     - interpolator code in Gray code, registered inside on ck1g25
   * - d7..d0
     - output
     - data bits at 1.25 Gb/s, d0 the earliest of each group
   * - e1, e0
     - output
     - kept edge samples, after the data bits named in rtl/lane_map.svh
   * - ck1g25
     - output
     - 1.25 GHz CMOS clock; d and e change after its rising edge
   * - vcc, vdd, gnd
     - supply
     - 2.5 V CML supply, 1.2 V CMOS supply, ground

Supplies and bias
-----------------

VCC is 2.5 V and VDD 1.2 V, each within 5 %, over -20 to 85 C. The bias block takes iref into a diode and sets a Widlar reference of 20 uA, which is proportional to absolute temperature over the rppd resistance. Pmos mirrors at VDD feed diode-connected npn references that drive three tail lines (front end, clocks, data), each defining a 200 uA unit in an npn13G2 of Nx=1 with a 1u by 2u rppd emitter resistor. A vbp line gives 5 uA units for the DACs, and vref sits 0.85 V below VCC for the limiting amplifier's input.

Codes
-----

.. list-table::
   :header-rows: 1

   * - code
     - map
     - range
   * - off
     - offset = (code - 31.5) x 5.84 mV at the latch input
     - +-184 mV
   * - thr
     - threshold = code x 3.4 mV at the latch input, code 0 a plain comparator
     - 0 to 217 mV
   * - pi
     - phase = 5.625 degrees of the 5 GHz clock a code, later with higher code; the Q interpolator takes (Q, -I) and so sits 16 codes later
     - 64 codes

Results
-------

All results are from schematic simulations at the typical corner unless stated. The runs that produced them are named in the README, which also gives the lane's figures at the three corners.

.. list-table::
   :header-rows: 1

   * - block
     - figure
     - value
   * - tia
     - transimpedance; f-3dB dark, average, one level
     - 1657 Ohm; 7.74, 7.64, 7.39 GHz
   * - tia
     - input-referred noise to 7.5 GHz, typ and slow
     - 0.83 and 0.86 uA rms
   * - la
     - gain, f-3dB, output at 1 dB compression
     - 18.0 dB, 9.06 GHz, 732 mVpp
   * - hyst_latch
     - delay at 20 and 100 mV overdrive
     - 41 and 26 ps
   * - sampler
     - clock-to-q, setup plus hold window
     - 9.8 ps, 7.7 ps
   * - pi
     - INL, DNL
     - 3.07 and 1.29 degrees
   * - cml2cmos
     - delay, clock duty cycle
     - 238 ps, 49.1 %
   * - lane
     - PRBS7 errors in 256 bits through the long photodiode, typ, slow and fast
     - 0, 0, 0
   * - lane
     - power, both supplies
     - 250 mW

Special cases
-------------

ngspice finds no operating point for the whole lane. The lane bench therefore sweeps the supplies, codes and clock levels together from 2 % to 100 % and starts the transient from the last point of the sweep, with every CML latch set to a definite state and the photodiode at its PRBS7 periodic steady state.

Area is not reported, because no block is drawn yet.
