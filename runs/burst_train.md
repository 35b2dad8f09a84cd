# Burst train on the fitted model

Written by `make burst-train` (meas/burst_train.py). Do not edit by hand.

Sources of commit 6b6a43c. At each corner and channel the model bench fits the model to the extracted core, and the fitted model then runs the train on that channel's reference pulse. The model holds no bias node, so the droop of the held bias over an off time is not in these runs. The transistor burst benches carry it.

## tt

The model bench at this corner, whose fits the trains use, gave:

- model_agreement, met: 4.83081e-05 (at most 0.03) at tt
- model_agreement_channels, met: 5.73676e-05 (at most 0.03) at tt channel=3; 2 values from 3.4855e-05 to 5.7368e-05
- model_s21, met: 0.0181337 dB (at most 0.5) at tt
- model_wake, met: 1.26948 ns (at most 2) at tt
- model_wake_pulse, met: 0.00428367 (at most 0.03) at tt
- model_wake_ns, met: 1.11931 ns (at most 50) at tt
- model_fit, met: 0.016268 dB (at most 0.05) at tt
- model_gain, met: 13.6199 dB (at least 10) at tt
- model_s21_channels, met: 0.0213512 dB (at most 0.5) at tt channel=1; 2 values from 0.014659 to 0.021351
- model_wake_channels, met: 1.69383 ns (at most 2) at tt channel=3; 2 values from 0.044554 to 1.6938
- model_wake_pulse_channels, met: 0.0128563 (at most 0.03) at tt channel=1; 2 values from 0.0029571 to 0.012856
- model_fit_channels, met: 0.0233439 dB (at most 0.05) at tt channel=1; 2 values from 0.015423 to 0.023344
- model_gain_channels, met: 12.8124 dB (at least 10) at tt channel=1; 2 values from 12.812 to 13.947

### Channel 1

204 bursts ran. The first, after power-up, has fidelity 0.998919 and gain 13.8886 dB. The least fidelity is 0.998918 and the gain runs from 13.6128 to 13.8886 dB. No burst is below 0.9.

| Off time before the burst (ns) | Bursts | Least fidelity | Least gain (dB) | Most gain (dB) |
|---|---|---|---|---|
| power-up | 1 | 0.998919 | 13.8886 | 13.8886 |
| 8.01 | 17 | 0.998923 | 13.6631 | 13.6632 |
| 16.03 | 17 | 0.998924 | 13.6128 | 13.6129 |
| 24.04 | 17 | 0.998924 | 13.6208 | 13.6208 |
| 40.06 | 17 | 0.998923 | 13.6631 | 13.6632 |
| 64.10 | 17 | 0.998923 | 13.7201 | 13.7202 |
| 104.17 | 17 | 0.998922 | 13.7839 | 13.7840 |
| 168.27 | 17 | 0.998922 | 13.8384 | 13.8384 |
| 272.44 | 17 | 0.998921 | 13.8724 | 13.8725 |
| 440.70 | 17 | 0.998918 | 13.8857 | 13.8858 |
| 713.14 | 17 | 0.998922 | 13.8884 | 13.8884 |
| 1001.60 | 33 | 0.998921 | 13.8885 | 13.8886 |

### Channel 2

204 bursts ran. The first, after power-up, has fidelity 0.998690 and gain 14.4261 dB. The least fidelity is 0.998676 and the gain runs from 14.2563 to 14.4261 dB. No burst is below 0.9.

| Off time before the burst (ns) | Bursts | Least fidelity | Least gain (dB) | Most gain (dB) |
|---|---|---|---|---|
| power-up | 1 | 0.998690 | 14.4261 | 14.4261 |
| 8.01 | 17 | 0.998676 | 14.2563 | 14.2563 |
| 16.03 | 17 | 0.998677 | 14.2717 | 14.2718 |
| 24.04 | 17 | 0.998679 | 14.2975 | 14.2976 |
| 40.06 | 17 | 0.998680 | 14.3370 | 14.3370 |
| 64.10 | 17 | 0.998683 | 14.3751 | 14.3752 |
| 104.17 | 17 | 0.998684 | 14.4056 | 14.4057 |
| 168.27 | 17 | 0.998686 | 14.4209 | 14.4210 |
| 272.44 | 17 | 0.998685 | 14.4251 | 14.4251 |
| 440.70 | 17 | 0.998685 | 14.4256 | 14.4257 |
| 713.14 | 17 | 0.998685 | 14.4256 | 14.4257 |
| 1001.60 | 33 | 0.998685 | 14.4256 | 14.4257 |

### Channel 3

204 bursts ran. The first, after power-up, has fidelity 0.998916 and gain 14.3771 dB. The least fidelity is 0.998916 and the gain runs from 14.2083 to 14.3772 dB. No burst is below 0.9.

| Off time before the burst (ns) | Bursts | Least fidelity | Least gain (dB) | Most gain (dB) |
|---|---|---|---|---|
| power-up | 1 | 0.998916 | 14.3771 | 14.3771 |
| 8.01 | 17 | 0.998938 | 14.2083 | 14.2084 |
| 16.03 | 17 | 0.998937 | 14.2201 | 14.2201 |
| 24.04 | 17 | 0.998936 | 14.2448 | 14.2449 |
| 40.06 | 17 | 0.998931 | 14.2837 | 14.2837 |
| 64.10 | 17 | 0.998930 | 14.3218 | 14.3219 |
| 104.17 | 17 | 0.998931 | 14.3541 | 14.3542 |
| 168.27 | 17 | 0.998930 | 14.3714 | 14.3714 |
| 272.44 | 17 | 0.998930 | 14.3766 | 14.3767 |
| 440.70 | 17 | 0.998930 | 14.3771 | 14.3771 |
| 713.14 | 17 | 0.998930 | 14.3771 | 14.3772 |
| 1001.60 | 33 | 0.998930 | 14.3771 | 14.3772 |

## ss_rc_bcs_hot

The model bench at this corner, whose fits the trains use, gave:

- model_agreement, met: 4.52993e-05 (at most 0.03) at ss_rc_bcs_hot
- model_agreement_channels, met: 4.07401e-05 (at most 0.03) at ss_rc_bcs_hot channel=3; 2 values from 3.7427e-05 to 4.074e-05
- model_s21, met: 0.0169579 dB (at most 0.5) at ss_rc_bcs_hot
- model_wake, met: 0.19997 ns (at most 2) at ss_rc_bcs_hot
- model_wake_pulse, met: 0.0250483 (at most 0.03) at ss_rc_bcs_hot
- model_wake_ns, met: 1.43777 ns (at most 50) at ss_rc_bcs_hot
- model_fit, met: 0.0151462 dB (at most 0.05) at ss_rc_bcs_hot
- model_gain, met: 11.5848 dB (at least 10) at ss_rc_bcs_hot
- model_s21_channels, met: 0.0194186 dB (at most 0.5) at ss_rc_bcs_hot channel=1; 2 values from 0.012492 to 0.019419
- model_wake_channels, met: 0.171084 ns (at most 2) at ss_rc_bcs_hot channel=3; 2 values from 0.0041482 to 0.17108
- model_wake_pulse_channels, missed: 0.0316057 (at most 0.03) at ss_rc_bcs_hot channel=3; 2 values from 0.0048013 to 0.031606, 1 outside
- model_fit_channels, met: 0.020853 dB (at most 0.05) at ss_rc_bcs_hot channel=1; 2 values from 0.013477 to 0.020853
- model_gain_channels, met: 10.6889 dB (at least 10) at ss_rc_bcs_hot channel=1; 2 values from 10.689 to 12.148

### Channel 1

204 bursts ran. The first, after power-up, has fidelity 0.998712 and gain 11.6419 dB. The least fidelity is 0.998712 and the gain runs from 11.5266 to 11.6421 dB. No burst is below 0.9.

| Off time before the burst (ns) | Bursts | Least fidelity | Least gain (dB) | Most gain (dB) |
|---|---|---|---|---|
| power-up | 1 | 0.998712 | 11.6419 | 11.6419 |
| 8.01 | 17 | 0.998728 | 11.5485 | 11.5487 |
| 16.03 | 17 | 0.998728 | 11.5266 | 11.5269 |
| 24.04 | 17 | 0.998728 | 11.5291 | 11.5295 |
| 40.06 | 17 | 0.998728 | 11.5464 | 11.5466 |
| 64.10 | 17 | 0.998728 | 11.5699 | 11.5702 |
| 104.17 | 17 | 0.998728 | 11.5965 | 11.5968 |
| 168.27 | 17 | 0.998727 | 11.6198 | 11.6200 |
| 272.44 | 17 | 0.998727 | 11.6345 | 11.6348 |
| 440.70 | 17 | 0.998728 | 11.6403 | 11.6407 |
| 713.14 | 17 | 0.998728 | 11.6417 | 11.6420 |
| 1001.60 | 33 | 0.998726 | 11.6417 | 11.6421 |

### Channel 2

204 bursts ran. The first, after power-up, has fidelity 0.998033 and gain 12.3581 dB. The least fidelity is 0.998014 and the gain runs from 12.3007 to 12.3582 dB. No burst is below 0.9.

| Off time before the burst (ns) | Bursts | Least fidelity | Least gain (dB) | Most gain (dB) |
|---|---|---|---|---|
| power-up | 1 | 0.998033 | 12.3581 | 12.3581 |
| 8.01 | 17 | 0.998018 | 12.3007 | 12.3010 |
| 16.03 | 17 | 0.998014 | 12.3077 | 12.3080 |
| 24.04 | 17 | 0.998017 | 12.3169 | 12.3172 |
| 40.06 | 17 | 0.998021 | 12.3304 | 12.3308 |
| 64.10 | 17 | 0.998018 | 12.3429 | 12.3433 |
| 104.17 | 17 | 0.998019 | 12.3524 | 12.3528 |
| 168.27 | 17 | 0.998019 | 12.3567 | 12.3572 |
| 272.44 | 17 | 0.998020 | 12.3577 | 12.3581 |
| 440.70 | 17 | 0.998021 | 12.3578 | 12.3582 |
| 713.14 | 17 | 0.998017 | 12.3576 | 12.3582 |
| 1001.60 | 33 | 0.998017 | 12.3578 | 12.3582 |

### Channel 3

204 bursts ran. The first, after power-up, has fidelity 0.999324 and gain 12.3628 dB. The least fidelity is 0.999319 and the gain runs from 12.3189 to 12.3636 dB. No burst is below 0.9.

| Off time before the burst (ns) | Bursts | Least fidelity | Least gain (dB) | Most gain (dB) |
|---|---|---|---|---|
| power-up | 1 | 0.999324 | 12.3628 | 12.3628 |
| 8.01 | 17 | 0.999320 | 12.3189 | 12.3198 |
| 16.03 | 17 | 0.999324 | 12.3245 | 12.3260 |
| 24.04 | 17 | 0.999324 | 12.3313 | 12.3328 |
| 40.06 | 17 | 0.999323 | 12.3416 | 12.3431 |
| 64.10 | 17 | 0.999322 | 12.3517 | 12.3525 |
| 104.17 | 17 | 0.999319 | 12.3579 | 12.3594 |
| 168.27 | 17 | 0.999321 | 12.3610 | 12.3625 |
| 272.44 | 17 | 0.999319 | 12.3619 | 12.3632 |
| 440.70 | 17 | 0.999321 | 12.3618 | 12.3631 |
| 713.14 | 17 | 0.999319 | 12.3620 | 12.3636 |
| 1001.60 | 33 | 0.999319 | 12.3620 | 12.3634 |
