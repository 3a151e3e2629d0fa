# Verilog-A model of the core

The model stands for joitap_core in records that are too long for transistor runs. It holds one throw (two transmission gates in series, with the mid shunt) and the pad path (R_series and the pad leakage). Both throws are drawn alike, so a mux is two throws and one pad path. The source is models/joitap_core.va, which OpenVAF compiles for ngspice.

## Equations

Each gate of a closed throw is an NMOS and a PMOS in parallel. With v the gate's channel voltage (the mean of its two terminals) and VDDIO on the gates:

- NMOS overdrive u_n = S(VDDIO - v - vtn). The NMOS bodies sit on the throw's mid node, so vtn carries no body term.
- PMOS overdrive u_p = S(v - vtp - gamma_p (sqrt(phi + VDDIO - v) - sqrt(phi))). The n-well is held at VDDIO.
- S(x) = s ln(1 + exp(x/s)) with s = slope kT/q, so a gate that is off keeps a small exponential conductance.
- Gate conductance g(v) = kn u_n / (1 + theta_n u_n) + kp u_p / (1 + theta_p u_p).

The throw is the two gates in series, and the path to the pad adds R_series:

    ron(v) = 2 / g(v) + rs    (at the small currents of the bench)

An open throw has its gates at the off rails and the mid shunt on. Its input sees cin to ground, of which cds couples to mid, mid couples to COM through a second cds, and mid is held by rmid. Each throw adds ccom at COM. The pad leaks gleak V(pad), where gleak is the worst off-state pad current over the sweep divided by VDDIO. The same capacitances are kept on a closed throw.

## Parameters

The model bench (`signoff sim signoff/joitap.toml model`) simulates the extracted core at each corner and fits the parameters there. We hold the signal at four points, 0.2 V, VDDIO/4, 3 VDDIO/4 and VDDIO - 0.2 V, and use mid-scale only to check the fit.

- NMOS: each gate alone, its drive set to what it sees at the first three points (VDDIO - level), with the signal at 0.2 V. Because the body follows mid, this is the NMOS at those points. The near-threshold point is taken with 0.1 uA, the others with 10 uA.
- PMOS: each gate alone at the top of the range with its drive set to VDDIO/4, 3 VDDIO/4 and VDDIO - 0.2 V, and once in place at 3 VDDIO/4, which gives the body factor.
- R_series is the mean chord from COM to the pad at the four points, rmid a chord into mid of an open throw.
- cin, cds and ccom come from an AC run at 1 MHz with every node held at mid-scale. Leakage is the worst pad current in continuity with the pad swept from 0 to VDDIO and both inputs at each of the four points.
- phi (0.8 V) and slope (1.5) are fixed in the model.

The figure that the lock holds is ron_error_pct, the error of the model's mid-scale on-resistance against the worse of the two throws of the extracted core.

| corner | ron_error_pct | kn (mS/V) | vtn (V) | theta_n (1/V) | kp (mS/V) | vtp (V) | theta_p (1/V) | gamma_p (sqrt V) | rs (ohm) | rmid (ohm) | cin (fF) | ccom (fF) | cds (fF) | pad leakage (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.28 | 9.39 | 0.821 | 0.240 | 5.55 | 0.863 | 0.234 | 0.768 | 200.6 | 420.8 | 84.0 | 96.7 | 40.3 | 0.37 |
| ss_cold_3v0 | 3.41 | 13.63 | 0.985 | 0.315 | 5.59 | 0.892 | 0.133 | 0.738 | 222.0 | 371.2 | 87.1 | 100.7 | 43.6 | 0.31 |
| ss_cold_5v5 | 1.68 | 15.52 | 1.024 | 0.406 | 7.99 | 1.085 | 0.341 | 1.036 | 222.0 | 282.5 | 80.5 | 94.0 | 39.0 | 1.20 |
| ff_cold_5v5 | 2.02 | 16.47 | 0.954 | 0.417 | 9.03 | 0.985 | 0.374 | 1.075 | 167.8 | 266.9 | 75.2 | 86.9 | 32.8 | 1.53 |
| ff_hot_5v5 | 2.02 | 7.46 | 0.761 | 0.283 | 4.40 | 0.638 | 0.222 | 1.067 | 181.0 | 412.2 | 76.2 | 87.8 | 33.7 | 7.08 |

These come from one run at every corner, `signoff sim signoff/joitap.toml model -j 1 --out build/model/all`, on the drawn core as extracted in that run. The fit meets its own four points within 0.31 %. The model bench of the clean-clone sign-off run of commit be5d7ca (`bash .ci/run`, 2026-12-24 08:29 UTC), with the 8 um pad shunt and the present detector, printed the same parameters to every digit shown.

## Records

`make model-records` runs the model bench at every corner and then `scripts/model_records.tcl`, which reads the parameters from the bench's logs and writes, per corner, under build/model/records/:

- ron.txt, on-resistance from 0.2 V to VDDIO - 0.2 V in 1 mV steps (chord of +-10 uA);
- frequency.txt, insertion loss and isolation from 1 kHz to 100 MHz, 50 points a decade, with 1 kohm sources and 10 pF || 10 Mohm at the pad. Both inputs sit at mid-scale. Isolation drives the open throw while the other throw is closed with its source at AC ground.

`MODEL_RUN=folder` takes the logs of an earlier run instead (for example a sign-off run). The summary names the run it came from. The table below is from the run above.

| corner | ron least (ohm) | ron worst (ohm) | worst at (V) | flatness (ohm) | isolation at 10 MHz (dB) | -3 dB (MHz) |
|---|---|---|---|---|---|---|
| tt | 345.3 | 541.6 | 2.486 | 196.4 | 112.1 | 10.78 |
| ss_cold_3v0 | 349.1 | 686.0 | 2.024 | 336.9 | 111.8 | 10.35 |
| ss_cold_5v5 | 304.4 | 390.0 | 4.522 | 85.6 | 116.9 | 11.86 |
| ff_cold_5v5 | 246.5 | 319.6 | 4.595 | 73.2 | 120.3 | 12.44 |
| ff_hot_5v5 | 316.0 | 399.0 | 4.795 | 82.9 | 115.8 | 11.77 |

Flatness is the worst less the least on-resistance over the range. The -3 dB point is taken against the insertion loss at 1 kHz.

## Limits of the model

- The ESD clamp at the pad is not in it, so the -3 dB points above leave out its load.
- On-state capacitance is taken as the off-state one.
- Isolation and insertion loss are at mid-scale input only.
- The leakage is a conductance through the worst point, so its shape against pad voltage is not modelled.

## Planted fault

The fault series_legs joins the two legs of R_series in series, in the schematic and the layout. In the model bench rs_ohm moves from 200.6 to 802.6 ohm at tt and from 222.0 to 888.2 ohm at ss_cold_3v0, and every other fitted parameter stays within 0.6 fF or 0.1 ohm. The ron row catches it at ss_cold_3v0, where the worst on-path resistance goes from 671.1 ohm to 1337.2 ohm against the limit of 1200 ohm.
