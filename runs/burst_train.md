# Burst train on the fitted model

Written by `make burst-train` (meas/burst_train.py). Do not edit by hand.

Sources of commit bb3411e. At each corner the model bench fits the model to the extracted core, and the fitted model then runs the train. The model holds no bias node, so the droop of the held bias over an off time is not in these runs. The transistor burst benches carry it.

## tt

The model bench at this corner, whose fit the train uses, gave:

- model_agreement, met: 5.77277e-05 (at most 0.03) at tt
- model_s21, met: 0.015813 dB (at most 0.5) at tt
- model_wake, met: 0.0617462 ns (at most 2) at tt
- model_wake_pulse, met: 0.0132719 (at most 0.03) at tt
- model_wake_ns, met: 1.22374 ns (at most 50) at tt
- model_fit, met: 0.0186233 dB (at most 0.05) at tt
- model_gain, met: 15.1816 dB (at least 10) at tt

204 bursts ran. The first, after power-up, has fidelity 0.999813 and gain 15.4896 dB. The least fidelity is 0.999811 and the gain runs from 15.4896 to 15.4900 dB. No burst is below 0.9.

| Off time before the burst (ns) | Bursts | Least fidelity | Least gain (dB) | Most gain (dB) |
|---|---|---|---|---|
| power-up | 1 | 0.999813 | 15.4896 | 15.4896 |
| 8.01 | 17 | 0.999811 | 15.4896 | 15.4899 |
| 16.03 | 17 | 0.999811 | 15.4897 | 15.4900 |
| 24.04 | 17 | 0.999811 | 15.4897 | 15.4899 |
| 40.06 | 17 | 0.999812 | 15.4897 | 15.4899 |
| 64.10 | 17 | 0.999811 | 15.4897 | 15.4900 |
| 104.17 | 17 | 0.999811 | 15.4897 | 15.4898 |
| 168.27 | 17 | 0.999811 | 15.4897 | 15.4898 |
| 272.44 | 17 | 0.999811 | 15.4897 | 15.4900 |
| 440.70 | 17 | 0.999811 | 15.4897 | 15.4900 |
| 713.14 | 17 | 0.999811 | 15.4897 | 15.4900 |
| 1001.60 | 33 | 0.999811 | 15.4897 | 15.4900 |

## ss_rc_bcs_hot

The model bench at this corner, whose fit the train uses, gave:

- model_agreement, met: 4.7667e-05 (at most 0.03) at ss_rc_bcs_hot
- model_s21, met: 0.0127029 dB (at most 0.5) at ss_rc_bcs_hot
- model_wake, met: 0.209446 ns (at most 2) at ss_rc_bcs_hot
- model_wake_pulse, met: 9.21768e-05 (at most 0.03) at ss_rc_bcs_hot
- model_wake_ns, met: 1.44259 ns (at most 50) at ss_rc_bcs_hot
- model_fit, met: 0.0157881 dB (at most 0.05) at ss_rc_bcs_hot
- model_gain, met: 13.5103 dB (at least 10) at ss_rc_bcs_hot

204 bursts ran. The first, after power-up, has fidelity 0.999588 and gain 13.8922 dB. The least fidelity is 0.999586 and the gain runs from 13.8922 to 13.8923 dB. No burst is below 0.9.

| Off time before the burst (ns) | Bursts | Least fidelity | Least gain (dB) | Most gain (dB) |
|---|---|---|---|---|
| power-up | 1 | 0.999588 | 13.8922 | 13.8922 |
| 8.01 | 17 | 0.999586 | 13.8922 | 13.8922 |
| 16.03 | 17 | 0.999586 | 13.8922 | 13.8922 |
| 24.04 | 17 | 0.999586 | 13.8922 | 13.8923 |
| 40.06 | 17 | 0.999586 | 13.8922 | 13.8922 |
| 64.10 | 17 | 0.999586 | 13.8922 | 13.8922 |
| 104.17 | 17 | 0.999586 | 13.8922 | 13.8922 |
| 168.27 | 17 | 0.999586 | 13.8922 | 13.8922 |
| 272.44 | 17 | 0.999586 | 13.8922 | 13.8922 |
| 440.70 | 17 | 0.999586 | 13.8922 | 13.8922 |
| 713.14 | 17 | 0.999586 | 13.8922 | 13.8922 |
| 1001.60 | 33 | 0.999586 | 13.8922 | 13.8922 |
