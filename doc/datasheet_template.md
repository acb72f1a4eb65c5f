# DRUHM I channel

DRUHM is the I channel of a self-calibrating harmonic-rejection downconverter for a sub-GHz multi-standard receiver, on SKY130. The RF drives three inverter transconductor paths weighted 5 : 7 : 5. NMOS current-mode switches on the 0, 45 and 90 degree phases of the LO commutate their currents into the virtual ground of an RC transimpedance amplifier, and the weights cancel the third and fifth LO harmonics. A TSPC divide-by-8 makes the eight LO phases from a clock at 8 fLO. The 0 and 90 degree paths carry 6-bit gain trims whose third-harmonic vectors lie at right angles, so the two codes can null the residual third harmonic whether it comes from gain or from phase error. A coordinate-descent search in logic sets the codes at start-up from the power of the bench ADC's samples while a calibration tone at 3 fLO + 5 MHz is applied.

@diagram@

The channel is transistor-level SPICE on the kit's devices. The transconductor core (`druhm_gm_core`) is drawn in Magic and simulated from its extraction. @area@ The calibration logic (`druhm_cal_search`) is synthesisable SystemVerilog for sky130_fd_sc_hd.

## Ports

The analog channel (`druhm_i`):

| Port | Direction | Level | Meaning |
|---|---|---|---|
| rfp, rfn | in | AC-coupled | RF input, driven from a 100 ohm differential source |
| clk8 | in | 0 to vdd | Clock at 8 x fLO, 320 to 960 MHz |
| ibias | in | 20 uA | Bias current into a diode-connected nfet. The start-up figures hold with the bias current flowing before the supply ramps. When it starts with the supply, the 20 uA must first charge the transconductor's bias line, and start-up takes longer |
| c0[5:0] | in | vdd logic | Gain trim of the 0 deg path, each step 0.5% of that path's gain, nominal 32 |
| c90[5:0] | in | vdd logic | Gain trim of the 90 deg path, each step 0.5% of that path's gain, nominal 32 |
| ifp, ifn | out | CM about vdd/7 | Differential IF. The CMFB holds the virtual ground and the output common mode at about vdd/7 (0.25 V at ss, 0.26 V at tt, 0.28 V at ff). Rated load 2 pF and 20 kohm a side |
| vdd, vss | supply | 1.62 to 1.98 V | Supply and ground |

The calibration logic (`druhm_cal_search`):

| Port | Direction | Level | Meaning |
|---|---|---|---|
| clk_adc | in | logic | ADC sample clock, 41.29 MHz |
| rst_n | in | logic | Reset, asserted low asynchronously and released synchronously to clk_adc |
| cal_en | in | logic | Calibration enable, level-sensitive |
| cal_hr5 | in | logic | Calibration mode, 0 for HR3 and 1 for HR5, taken when a search starts |
| adc[13:0] | in | two's complement | Samples of the IF from the bench ADC |
| c0[5:0], c90[5:0] | out | logic | Trim codes to the channel, 32 after reset |
| done | out | logic | High when a search has finished, until cal_en falls |
| tone_hr5 | out | logic | Mode of the last search started, 0 after reset. It selects the calibration tone: 3 fLO + 5 MHz when low, 5 fLO + 5 MHz when high |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| fLO | 40 to 120 MHz |
| IF | 5 MHz |
| Bias current | 20 uA |

Every figure below is simulated at these corners:

@corners@

## Calibration

The search needs the bench tone at 3 fLO + 5 MHz, 100 mV peak EMF, on rfp and rfn, and the bench ADC sampling the IF at 41.29 MHz. Raising cal_en starts a search, and so does the release of rst_n while cal_en is high. The search begins at codes 32 and 32. Each measurement waits 64 samples after a code change and then sums the squares of the next 256 ADC samples. The codes are searched in turn, c0 then c90, with steps of 8, 4, 2 and 1. Along each code the search first steps up, and steps down only if the first step up gave no lower power. It keeps stepping while the power falls and saturates at 0 and 63. The search stops after the pass at step 1 or after 128 measurements, whichever comes first. Then done rises and the best codes found stay on c0 and c90.

| Quantity | Value |
|---|---|
| One measurement | 64 + 256 = 320 samples, 7.75 us |
| Decision between measurements | 3 clk_adc cycles |
| Longest search | 128 measurements, about 1.0 ms |
| Synchronisers | 2 clk_adc cycles on rst_n release, on cal_en and on cal_hr5 |

The codes hold while cal_en stays high and after it falls. A fall of cal_en clears done. A fall before done aborts the search, leaves the best codes measured so far on c0 and c90, and keeps done low. Every new rise of cal_en starts a fresh search from code 32, so a second calibration needs no reset.

The same search can null the fifth harmonic instead. With cal_hr5 high when a search starts, tone_hr5 rises and the search runs on a tone at 5 fLO + 5 MHz, where the two trimmed paths' vectors still lie at right angles. The tone source follows tone_hr5, which holds the mode taken at the start until the next start, so a change of cal_hr5 during a search acts only at the next one. cal_hr5 must be set at least two clk_adc cycles before cal_en rises, and the source must settle on the new tone within the 64-sample wait before the first window. An HR5 calibration costs HR3: the model's figures for both modes are in the table below.

## Electrical characteristics

@electrical@

@calibration_results@

## Plots

@plots@
