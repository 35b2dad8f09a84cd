# Burst train on the fitted model

Written by `make burst-train` (meas/burst_train.py). Do not edit by hand.

Sources of commit a8b6f72. At each corner the model bench fits the model to the extracted core, and the fitted model then runs the train. The model holds no bias node, so the droop of the held bias over an off time is not in these runs. The transistor burst benches carry it.

## tt

The model bench at this corner, whose fit the train uses, gave:

- model_agreement, met: 5.77277e-05 (at most 0.03) at tt
- model_s21, met: 0.015813 dB (at most 0.5) at tt
- model_wake, met: 0.0695712 ns (at most 2) at tt
- model_wake_pulse, met: 0.0141686 (at most 0.03) at tt
- model_wake_ns, met: 1.23156 ns (at most 50) at tt
- model_fit, met: 0.0186233 dB (at most 0.05) at tt
- model_gain, met: 15.1816 dB (at least 10) at tt

204 bursts ran. The first, after power-up, has fidelity 0.999808 and gain 15.4898 dB. The least fidelity is 0.999808 and the gain runs from 15.4896 to 15.4900 dB. No burst is below 0.9.

| Off time before the burst (ns) | Bursts | Least fidelity | Least gain (dB) | Most gain (dB) |
|---|---|---|---|---|
| power-up | 1 | 0.999808 | 15.4898 | 15.4898 |
| 8.01 | 17 | 0.999811 | 15.4896 | 15.4900 |
| 16.03 | 17 | 0.999811 | 15.4897 | 15.4900 |
| 24.04 | 17 | 0.999811 | 15.4897 | 15.4899 |
| 40.06 | 17 | 0.999812 | 15.4897 | 15.4899 |
| 64.10 | 17 | 0.999811 | 15.4897 | 15.4899 |
| 104.17 | 17 | 0.999811 | 15.4897 | 15.4899 |
| 168.27 | 17 | 0.999811 | 15.4897 | 15.4899 |
| 272.44 | 17 | 0.999811 | 15.4897 | 15.4899 |
| 440.70 | 17 | 0.999811 | 15.4897 | 15.4899 |
| 713.14 | 17 | 0.999811 | 15.4897 | 15.4899 |
| 1001.60 | 33 | 0.999811 | 15.4897 | 15.4899 |

## ss_rc_bcs_hot

The model bench at this corner, whose fit the train uses, gave:

- model_agreement, met: 4.7667e-05 (at most 0.03) at ss_rc_bcs_hot
- model_s21, met: 0.0127029 dB (at most 0.5) at ss_rc_bcs_hot
- model_wake, met: 0.201597 ns (at most 2) at ss_rc_bcs_hot
- model_wake_pulse, met: 0.00276535 (at most 0.03) at ss_rc_bcs_hot
- model_wake_ns, met: 1.43474 ns (at most 50) at ss_rc_bcs_hot
- model_fit, met: 0.0157881 dB (at most 0.05) at ss_rc_bcs_hot
- model_gain, met: 13.5103 dB (at least 10) at ss_rc_bcs_hot

204 bursts ran. The first, after power-up, has fidelity 0.999584 and gain 13.8923 dB. The least fidelity is 0.999584 and the gain runs from 13.8921 to 13.8923 dB. No burst is below 0.9.

| Off time before the burst (ns) | Bursts | Least fidelity | Least gain (dB) | Most gain (dB) |
|---|---|---|---|---|
| power-up | 1 | 0.999584 | 13.8923 | 13.8923 |
| 8.01 | 17 | 0.999586 | 13.8922 | 13.8922 |
| 16.03 | 17 | 0.999586 | 13.8922 | 13.8922 |
| 24.04 | 17 | 0.999586 | 13.8921 | 13.8922 |
| 40.06 | 17 | 0.999586 | 13.8922 | 13.8923 |
| 64.10 | 17 | 0.999586 | 13.8922 | 13.8923 |
| 104.17 | 17 | 0.999586 | 13.8922 | 13.8923 |
| 168.27 | 17 | 0.999586 | 13.8922 | 13.8923 |
| 272.44 | 17 | 0.999586 | 13.8922 | 13.8923 |
| 440.70 | 17 | 0.999586 | 13.8922 | 13.8922 |
| 713.14 | 17 | 0.999586 | 13.8922 | 13.8922 |
| 1001.60 | 33 | 0.999586 | 13.8922 | 13.8923 |
