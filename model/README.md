# Behavioural model

The model describes the demodulator by the charge that the Gm-C integrator puts on each
capacitor pair in its window, the demodulation voltage that charge redistribution presents to
the comparator, and the circuit noise on that voltage. Its parameters come from the
transistor benches at one corner, so the model follows the circuit from corner to corner. It is
pure Python (numpy and scipy) and is run as `python -m model` from the project root with the
project's venv.

## Integrator and decision

Window k opens at t_open (inh opens) and closes at t_close (int opens). With vid the
differential squarer voltage at the IP's input,

    V_kd = (2 Gm_eff / C) * integral_{t_open}^{t_close} g(vid(t)) exp(-(t_close - t) / tau) dt + zero_k
    g(v) = v (1 - kc v^2),  kc = pulse_error_150 / (0.625 * 0.15^2)
    V_demod = (V1d - V0d) / 2 + X / 2

and the bit is 1 when V_demod > 0. The compression coefficient kc makes a 2 ns sin^2 pulse of
150 mV peak lose pulse_error_150 of its integral, since the integral of sin^6 over the pulse is
5/8 of that of sin^2. X is the offset bench's V0d - V1d at which the decision flips, so
V_demod is zero there. The waveform of a transistor run is integrated with the trapezoid rule on
its own time points, with the window edges inserted by linear interpolation.

The agreement figure compares the model with a transistor run of several symbols. For each
symbol the model's V_demod is computed from the run's vid and the transistors' V_demod from the
run's own V0d and V1d at the window ends, both with the same X/2. The figure is the worst
relative error,

    agree_pct = max over symbols of |V_demod,model - V_demod,transistor| / |V_demod,transistor| * 100

## Parameters

The model bench writes one JSON file per corner. A missing key, a value of the wrong type, a
value that is not finite, a non-positive Gm, C, tau or window, a window longer than the half
frame, or a noise density that is unsorted, non-positive or of mismatched length stops the
model with an error.

| key | meaning | unit | from |
|---|---|---|---|
| corner, netlist | the corner and the netlist of the core ("extracted" or "schematic") | | the bench |
| gm_eff_s | effective transconductance, referred to c_f | S | a constant-input window of the transistors |
| c_f | capacitance Gm_eff is referred to, one plate | F | the drawn value, 1 pF |
| tau_s | output time constant while int is closed | s | the same constant-input window |
| pulse_error_150 | 1 - V(150 mV pulse) / (15 V(10 mV pulse)), 2 ns sin^2, positive for compression | | the pulse runs |
| zero0_v, zero1_v | V0d and V1d at the end of their windows with no input | V | the offset search at the corner |
| x_v | X, V0d - V1d at the decision's flip | V | the offset search at the corner |
| window_s, half_frame_s | window length and half-frame | s | the phase timing, 30 ns and 100 ns |
| temp_c | temperature | C | the corner |
| noise.ota_input_psd | input-referred noise density of the OTA, one-sided, ascending frequency (freq_hz, v2_per_hz) | V^2/Hz | .noise of the core |
| noise.switch_ktc_v2 | variance of one pair's V_kd from the kT/C of its switches | V^2 | .noise of the switches |
| noise.comparator_v2 | input-referred noise variance of the comparator, in V_demod units | V^2 | .noise of the comparator |

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the circuit
noise is an estimate from .noise runs, and every output that prints it says so. The OTA's input
noise reaches V_demod through

    H(f) = (2 Gm_eff / C) W(f) (1 - exp(-j 2 pi f Th)) / 2,  Th = half_frame_s
    W(f) = integral_0^T exp(-(T - t) / tau) exp(-j 2 pi f t) dt = (exp(-j 2 pi f T) - exp(-T / tau)) / (1 / tau - j 2 pi f)

and sigma_ota^2 = integral S_v(f) |H(f)|^2 df over the band of the .noise run. The density is
interpolated log-log and the integral is taken with the trapezoid rule on a grid that is
logarithmic at low frequency and fine enough above to resolve the ripple of |H|^2. Noise well
below 1/Th = 10 MHz is differenced out, because both windows see nearly the same value of it. For a white one-sided density S and no
leakage the result is S (2 Gm_eff / C)^2 T / 4.

V_demod holds the kT/C of two pairs at a quarter of their weight, sigma_sw^2 = 2 switch_ktc_v2 / 4.
The comparator adds comparator_v2, and the three variances add.

## Bit error rate

The reference is the ideal energy detector of "A high-rate IR-UWB transceiver chipset in 130 nm
CMOS for WBAN and biomedical applications in the 3.1-4.9 GHz band", Appendix, sections A to D.
The energy in a window is a sum of P = 2 fMAX T squared Nyquist samples (fMAX = 4.9 GHz,
T = window_s, so P = 294). Normalised to the noise variance it is central chi-squared with P
degrees of freedom without the pulse and non-central with lambda = 2 Eb/N0 with it. For 2-PPM
the ideal detector compares the two windows, so

    Pe_ideal = Pr{ chi2_P > ncx2_P(lambda) } = integral ncx2_P,lambda pdf(x) * chi2_P sf(x) dx

which is integrated numerically. Its Eb/N0 at Pe = 1e-3 is found by root finding and is
17.94 dB for P = 294.

The model's BER is a Monte Carlo with a fixed seed. Each bit carries a random symbol. In each
half-frame P noise samples n_i ~ N(0, sigma_n^2) are drawn at fs = 2 fMAX over the window, and
the occupied window adds s_i = A sin(pi (t_i - t_s) / 2 ns) for t_s <= t_i < t_s + 2 ns, with
t_s 3 ns after the window opens. The squarer gives vid_i = a (s_i + n_i)^2, with a A^2 = 50 mV.
Eb/N0 = sum s_i^2 / (2 sigma_n^2) sets sigma_n. Each window's V_kd follows the integrator
equations as a rectangle sum with dt = 1/fs, and V_demod gets a Gaussian draw of the circuit
noise estimate. The sweep runs from 1 dB below to 4 dB above the ideal point in 0.5 dB steps
with 100,000 bits a point by default. log10(BER) is interpolated between the two points that
bracket 1e-3, and ber_loss_db = Eb/N0_model - Eb/N0_ideal. A sweep that does not cross 1e-3, or
a point next to the crossing with no errors, stops the model with an error.

The same part with its decision offset at a limit gives ber_loss_limit_db. The decision offset
is what the offset bench reports, X - (zero0_v - zero1_v), so the part gets

    X_limit = zero0_v - zero1_v + limit

and with no input V_demod = limit / 2. Its sweep runs from the ideal point to 7 dB above it.
The loss is even in the offset's sign, because the two symbols only swap roles, so the positive
limit stands for both. The model bench passes the limit of the offset row (15 mV).

## Simplifications

- The pulse is represented by real baseband-like samples rather than a carrier.
- The squarer is ideal and memoryless.
- The OTA is memoryless apart from the window leakage, and its compression is the odd cubic
  fitted at 150 mV.
- The circuit noise is an estimate from .noise, not a periodic noise analysis.

## Use

| command | prints |
|---|---|
| `python -m model agree --params P.json --record R.json --wave W.txt` | a `#` line per symbol (sent, model and transistor V_demod in mV, error in %), then `agree_pct = ...` |
| `python -m model ber --params P.json [--bits N] [--seed S] [--out CSV]` | `# noise:` lines with the parts of sigma in uV, then `ebn0_ideal_db`, `ebn0_model_db`, `ber_loss_db`, and with --out the curve (ebn0_db, ber_model, ber_ideal) |
| `... ber ... --offset-limit-mv L [--out-limit CSV]` | also `# offset limit:` with X_limit, then `ber_loss_limit_db`, and with --out-limit that part's curve |

The waveform file has two whitespace columns, time in s and vid in V, with an optional header
line of names as ngspice's wrdata writes it. The record is a JSON object whose list `symbols`
gives for each symbol `sent` (0 or 1), `t_open0`, `t_close0`, `t_open1`, `t_close1` (s) and the
transistors' `v0d` and `v1d` (V). Both commands exit non-zero on any bad input. A ber run
takes about 30 s on one core, and about 40 s more with the offset limit.

The tests are tests/test_model.py (`build/venv/bin/python -m pytest tests/test_model.py`), with
their inputs in tests/cases/model/. params_sample.json there is a plausible typical-corner
parameter set for exercising the commands, not a measurement.
