# Average power of each data rate

`make average-power` on commit e0fae51: the whole circuit at tt, channel 2, with the sequencer co-simulated and the extracted core, over two symbols of windows at the worst phase. The off current is read at the end of each off time, and in the kept state (6.81 Mb/s) it is the reference's own. The vddd current of the sequencer cannot be measured on the co-simulated circuit (Icarus draws none), so it is taken from the transistor power bench (vddd on) and the standby bench (vddd off), weighted by the sequencer's on and off time in the mode. Both benches hold the clock gate shut, so the charge that the transistor sequencer draws from vddd in each wake, with its gate open, is added from the sequencer_windows bench, once for each window. The output buffers' part is the kit buffers of the co-simulated circuit, whose switching the sequencer's wake charge holds too, so it is counted twice, on the safe side.

| Data rate | Average power | Budget | Verdict | vdda | Output buffers (vddd) | Sequencer (vddd) | core_en a window | ref_en a window | Off times | Off current | Run time |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.11 Mb/s | 0.8149 mW | 1 mW | met | 0.8108 mW | 4.29e-05 mW | 0.00411 mW | 264.5 ns | 272.4 ns | 2051 to 5641 ns | 0.0194 uA | 88 s |
| 0.85 Mb/s | 1.058 mW | 1.1 mW | met | 1.038 mW | 0.000318 mW | 0.02 mW | 40.07 ns | 48.09 ns | 256.4 to 705.1 ns | 0.03441 uA | 28 s |
| 6.81 Mb/s | 3.985 mW | 4 mW | met | 3.901 mW | 0.00185 mW | 0.0827 mW | 16.01 ns | kept on | 32.05 to 88.14 ns | 606.7 uA | 21 s |

## Runs

- 0.11 Mb/s: `signoff sim benches/average_power.toml average_power_011 --corner tt -j 1 --out build/average-power/011`, exit status 0, 88 s
- 0.85 Mb/s: `signoff sim signoff/sagpulse.toml average_power_085 --corner tt -j 1 --out build/average-power/085`, exit status 0, 28 s
- 6.81 Mb/s: `signoff sim benches/average_power.toml average_power_681 --corner tt -j 1 --out build/average-power/681`, exit status 0, 21 s

## Failures

None.
