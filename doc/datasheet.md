# DIBRA datasheet

DIBRA is a continuous-time bandpass sigma-delta modulator that digitizes a 2 MHz channel at an 80 MHz IF. It runs from a single 1.2 V supply on IHP SG13G2, clocks at 320 MHz and delivers a 4-level NRZ code (2 bits, offset binary) on every clock edge. The loop is second order, with one Gm-C resonator placing the noise notch at fs/4. After reset, the block calibrates itself: logic on the same clock retunes the resonator's 5-bit capacitor bank, first by a search on two test tones at 75 and 85 MHz and then by a last step on an 80 MHz tone that steps the code towards 80 MHz until the pole crosses it, and then releases the input. The whole sequence takes 27.3 to 38.1 us.

The IP is two parts that are placed side by side. The analog macro `dibra` holds the transconductor, resonator, summing amplifier, quantizer, DAC, bias and clock driver (circuits/). The calibration logic `calibration` (rtl/calibration.sv) is standard cells and goes through the kit's stock OpenROAD flow.

## Block diagram

```
                     mute                                          code[4:0]
                      |                                               |
 vinp --->+----------------+  n1   +-----------------------+  n2     |
 vinn --->| transconductor |------>| resonator: 2 OTAs,    |------+  |
          +----------------+   +-->| cap_bank on n1 and n2 |<-----|--+
                               |   +-----------------------+      |
                               |        | n1                      |
                               |        v                         v
                               |   +--------------------------------+
                               |   | sum_amp: k1 n1 + k2 n2          |<-- direct and tone cells
                               |   +--------------------------------+
                               |        | sp, sn
                               |        v
                               |   +--------------------------------+     +-------------+
                               |   | 3 comparators, 2-bit flash      |---->| calibration |---> y[1:0], done
                               |   +--------------------------------+ dout | logic       |---> code, tone, tone_en, mute
                               |        |                                  +-------------+
                               +--------+ dac (NRZ, half-cycle delay)
```

## Pins

| Pin | Dir | Part | Meaning |
|---|---|---|---|
| vinp, vinn | in | dibra | differential input, AC-coupled on chip (9.5 pF a side), 0.4 V differential peak at 0 dBFS |
| clk | in | both | 320 MHz clock, CMOS levels |
| ibias | in | dibra | 20 uA bias current at tt from the chip's V/R reference, sunk into the pin |
| rst_n | in | calibration | asynchronous active-low reset, released through two flip-flops |
| y[1:0] | out | calibration | output code in offset binary: 0, 1, 2, 3 for -3, -1, +1, +3, registered on the rising edge |
| done | out | calibration | high once the bank code is held and the input released |
| vdd, vss | supply | both | 1.2 V supply and ground |

Between the two parts run dout[2:0] (the quantizer's thermometer code) and the logic's code[4:0], tone[1:0], tone_en and mute. Code 0 of y is the most negative output.

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| Clock | | 320 | | MHz |
| Bias current (tracks the rppd sheet resistance) | 17.8 | 20.0 | 22.4 | uA |
| Source impedance | | 50 | | ohm a side |
| Full-scale input | | 0.4 | | V differential peak |
| Channel | 79 | | 81 | MHz |

The bias current must follow the chip's V/R reference, which is a bandgap voltage over an rppd resistor. Every transconductance, DAC current and threshold in the macro is a mirror of it, so their ratios hold over corners. Only the capacitors do not track, and the calibration takes that out.

## Calibration

The calibration starts when rst_n is released and needs nothing from the user except a running clock. During calibration the input transconductor is muted at its output, so a station at the pins cannot pull the search. The rejection is at least 37 dB at 85 MHz.

| Step | Cycles | Bank code |
|---|---|---|
| reset release, two flip-flops | 2 | 16 |
| start-up wait | 640 | 16 |
| bits 4 to 0, each a wait and a correlation | 128 + 1024 | the code so far with the bit under trial set |
| last step, two to five codes, each | 128 + 1024 | the search result, then one code a step towards 80 MHz |
| the last decision | 44 | |
| done | 8750 to 12206 in all, 27.3 to 38.1 us | held |

The two test tones are the sign bits of a 64-entry sine table read at steps of 15 and 17, so they fall at 75 and 85 MHz. Each tone enters the summing amplifier at about a quarter of the threshold spacing and is shaped by the loop's noise transfer, so the power of each tone left in the output code tells on which side of 80 MHz the notch lies. A set bank bit adds capacitance and lowers the notch, so the search keeps a bit while the 75 MHz power is the larger. That balance can lie a few codes from the resonator's pole, so in the last step both tone cells carry an 80 MHz (fs/4) tone. The part of it left in the output in phase with the tone changes sign where the pole crosses 80 MHz. The last step reads that part at the search's code and then one code at a time towards 80 MHz, until its sign turns, and keeps the one of the last two codes where that part is smaller. In the model the sign turns with the pole 0.02 to 0.58% above 80 MHz, so the code kept is the nearest one, or, with the pole near the midpoint of two codes, sometimes the one above 80 MHz. The notch after calibration reads -0.45% to +1.30% over the five corners and -0.01% to +1.16% over five mismatch samples at tt (model, sign-off run of commit 2fe5345). Once done rises the tones are off, the code is held and y carries the converted input. The code is held until the next reset and does not follow the die temperature, so the notch moves away from 80 MHz as the die warms or cools after calibration, and rst_n starts a new calibration. An 80 MHz input (and DC) cancels exactly in every 64-cycle window of the correlators, so an input applied early does no harm, but the mute makes that case moot.

The output y follows dout from the first cycle after reset. It carries the tones and no input until done rises, so a user should discard it until then.

## Performance

<!-- figures: generated by scripts/datasheet_table.tcl from a sign-off run; do not edit by hand -->

Every figure below comes from the sign-off run of commit 2fe5345, `signoff run signoff/dibra.toml` in `.ci/run` on a clean clone on 2026-12-22. The source column says whether a figure comes from the model, the schematic or the transistors with the drawn cells extracted. A stretch row gates nothing.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Mismatch samples | Source |
|---|---|---|---|---|---|---|---|---|---|
| notch_after_calibration | >= -1.5, <= 1.5 | % | 0.2082 | 1.298 | -0.4464 | 0.5464 | 0.5983 |  | model |
| notch_before_calibration (stretch) | >= -20, <= 20 | % | -4.69 | -11.16 | -24.24 | 15.66 | -0.8787 |  | model |
| calibration_settled | <= 40 | us | 30.94 | 27.34 | 27.34 | 27.34 | 30.94 |  | model |
| resonator_q | >= 25 |  | 83.2 | 37.82 | 73.37 | 30.71 | 42.15 |  | transistors, bank and OTA extracted |
| tone_amplitude_typical | >= -0.5, <= 0.5 | dB | -0.0466 |  |  |  |  |  | transistors, bank and OTA extracted |
| tone_amplitude | >= -1.5, <= 1.5 | dB | -0.0466 | -0.0046 | -0.5401 | -0.2113 | -0.7184 |  | transistors, bank and OTA extracted |
| tone_amplitude_mismatch | >= -1.5, <= 1.5 | dB |  |  |  |  |  | 3: -0.4181 to -0.0414 | transistors, bank and OTA extracted |
| model_agreement | >= -1.0, <= 1.0 | dB | -0.0247 | 0.1834 | -0.3516 | 0.0654 | -0.2553 |  | transistors, bank and OTA extracted |
| input_im3 | <= -42 | dBc | -72.54 | -76.88 | -67.28 | -76.41 | -72.05 |  | schematic |
| input_im3_stretch (stretch) | <= -50 | dBc | -72.54 | -76.88 | -67.28 | -76.41 | -72.05 |  | schematic |
| comparator_decision | <= 0.7 | ns | 0.341 | 0.3177 | 0.5159 | 0.2632 | 0.4193 |  | schematic |
| peak_sndr | >= 50 | dB | 53.76 | 52.5 | 51.69 | 53.15 | 48.82 |  | model |
| peak_sndr_mismatch | >= 50 | dB |  |  |  |  |  | 5: 51.47 to 55.3 | model |
| peak_sndr_stretch (stretch) | >= 54 | dB | 53.76 | 52.5 | 51.69 | 53.15 | 48.82 |  | model |
| analog_power | <= 5.0 | mW | 4.049 |  |  |  |  |  | transistors, bank and OTA extracted |
| cmfb_stability | >= 45 | deg | 66.67 | 63.16 | 71.23 | 66.61 | 72.43 |  | transistors, bank and OTA extracted |
| startup | <= 2.0 | us | 0.3934 | 1.205 | 1.21 | 0.1795 | 0.3125 |  | transistors, bank and OTA extracted |
| logic_bench_failures | <= 0 |  | 0 |  |  |  |  |  | logic and model, Icarus |
| logic_bench_checks | >= 1 |  | 2.838e+05 |  |  |  |  |  | logic and model, Icarus |
| logic_reset | <= 0 |  | 0 |  |  |  |  |  | logic, Icarus |
| logic_setup_slack | >= 0 | ns | 0.1297 |  |  |  |  |  | routed logic |
| logic_hold_slack | >= 0 | ns | 0.1211 |  |  |  |  |  | routed logic |
| logic_route_violations | <= 0 |  | 0 |  |  |  |  |  | routed logic |
| dac_output_conductance | <= 0.5 | uS | 0.5111 | 0.3144 | 1.283 | 0.56 | 1.386 |  | schematic |
| code_table_pole | >= -0.25, <= 0.25 | step | 0.0126 | 0.178 | 0.0003 | 0.0267 | 0.0071 |  | whole top level on transistors, bank and OTA extracted, against the model's code table |
| mute_rejection | >= 37 | dB | 52.38 | 49.71 | 48.81 | 55.27 | 54.78 |  | schematic |
| peak_sndr_at_typical | >= 50 | dB | 53.76 |  |  |  |  |  | model |

Power of the analog blocks after calibration, tones off (mW), transistors with the bank and OTA extracted:

| tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| 4.049 | 3.051 | 3.017 | 5.455 | 5.174 |

<!-- end of figures -->

The start-up figures cover the nodes that the start-up bench watches (the README's table of benches). The summing amplifier's AC-coupled input gates are not among them, and after a 10 ns supply ramp they were reported to miss 2 us at tt, ss_cold and ss_hot; that was not simulated in this repository. The comparator_decision figures are of the middle comparator alone; the outer two decide about their own thresholds and were not measured.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the thermal noise is an estimate from .noise of the front end with the DAC held, its input-referred density integrated over 79 to 81 MHz (doc/noise.md, `make noise` on commit 28ae003, 2026-12-21, the bank and OTA extracted and every other block as its schematic, at the trim's code nearest 80 MHz, which is also the model's calibrated code at every corner in the sign-off run of commit 2fe5345). It reads 308 uV rms at tt (217 nV/rtHz at 80 MHz) and 273 uV (ff_cold) to 350 uV rms (ss_hot) over the corners, which bounds the SNR at full scale to 59.3 dB at tt and 58.2 to 60.3 dB over the corners. The SNDR figures of the model carry no thermal noise, so they stand above what silicon would show where the noise bound is close to them, and it is close at every corner: the bound lies only 5.5 (tt) to 10.0 dB (ff_hot) above the model's peak SNDR in the sign-off run of commit 2fe5345.

## Curves

The curves are drawn by doc/plots.py (`make plots`) from the model's long records (`make records`, doc/model-records.md) and the transistor spectra of `make spectrum` (doc/spectrum.md). doc/plots.txt names the run of each. The model records were made before the model carried the DAC switch charge, so their SNDR stands a few dB above what the model reads now (doc/spectrum.md). They were also made before the code table carried the top level's wire loads, so the f0 curve stands about one bank step above the present table at each code, and the notches and codes of the calibration curves are those of the older table and of the calibration logic before its last step on the fs/4 tone.

| Curve | Picture |
|---|---|
| Output spectrum at tt and -6 dBFS, model and transistors, 70 to 90 MHz | ![spectrum](spectrum_model_transistors.png) |
| The same over the whole Nyquist range | ![spectrum, full](spectrum_model_transistors_full.png) |
| SNDR against input level at every corner and mismatch sample, model | ![SNDR](sndr_vs_level.png) |
| Notch before and after calibration at every corner and sample, model | ![notch](notch_calibration.png) |
| Pole frequency against bank code at every corner, characterization of the extracted bank and OTA | ![f0](f0_vs_code.png) |
| Bank code against time during calibration, model with the logic | ![calibration](calibration_code.png) |

## Layout

The resonator's two leaf cells are drawn in Magic from the kit's device generators, and every bench simulates them from their extracted layouts (capacitance only).

| Cell | Picture |
|---|---|
| cap_bank, common-centroid 5-bit cap_cmim bank with its switches | ![cap_bank](cap_bank.png) |
| ota, folded cascode with continuous-time CMFB | ![ota](ota.png) |
