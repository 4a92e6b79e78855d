# Crossings

The corners that CI runs sit at the ends of the ranges. The crossings in between were run once with `make crossings`, outside CI, on the extracted core of commit 5c7304c (the match, the slicer and the bias tree from their schematics). The offset and startup benches carried the fixes of commit 35b7ef9 (probe names of the flat core, and the tighter truncation error). Mismatch was off (`--samples 0`), so every figure is at the nominal sample. The configuration is `crossings/crossings.toml`, which includes `signoff/bilowa.toml` and adds four corners.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| slow_hot | ss | 1.08 V | 70 C | wcs |
| fast_low | ff | 1.08 V | 70 C | bcs |
| slow_fastpass | ss | 1.08 V | 0 C | bcs |
| fast_slowpass | ff | 1.32 V | 70 C | wcs |

## Results

| Bench and figure | slow_hot | fast_low | slow_fastpass | fast_slowpass | Row limit |
|---|---|---|---|---|---|
| ac gain_db | 71.71 | 69.42 | 74.60 | 67.89 | at least 66 |
| ac f_low_khz | 1.07 | 1.54 | 2.25 | 0.79 | at most 3 |
| ac f_high_khz | 185 | 220 | 188 | 253 | at least 120 |
| s11 s11_db | -14.1 | -22.6 | -23.9 | -30.9 | at most -8 |
| offset slicer_offset_mv | 28.7 | 25.6 | 24.0 | 26.2 | at most 40 |
| offset least servo margin (mV) | 108 | 86 | 185 | 105 | above 0 |
| loop pm_deg, least | 89.8 | 89.6 | 89.4 | 89.9 | at least 45 |
| power power_uw | 8.38 | 8.94 | 8.15 | 11.79 | at most 12 (row at typ only) |

Every figure meets the limit of its row, so no crossing needed a repair or a row of its own. Three figures have less margin than at the CI corners:

- S11 at slow and 70 C is -14.1 dB, with its minimum at 2.444 GHz, against -23.5 dB at slow and 0 C. It still meets the -11 dB aim for the tuned coils.
- The gain with fast MOS and slow passives is 67.9 dB, 1.5 dB under the fast corner, because the slower rhigh and cap corners move the stage and servo.
- The power with fast MOS and slow passives at 1.32 V and 70 C is 11.8 uW. The power row holds at typ alone (9.9 uW), but this is above the 9 uW that the budget allows at any corner.

The lower band edge with slow MOS and fast passives is 2.25 kHz at the nominal sample. It was not run over mismatch there, and a +3 sigma sample could come close to 3 kHz.

## Start-up and strong carrier

| Run | Figures | Row limit |
|---|---|---|
| startup at slow_hot | settle_ms 9.32 | at most 50 ms |
| wake at -20 dBm at typ (build/crossings/wake_strong.sp) | high_frac 1.0, low_frac 1.2e-6, recovery_us 2.42, det_step_mv 10.1, det_tail_uv -0.3 | wake rows, recovery at most 3 us |

At -20 dBm stage 1's output falls 234 mV below rest, past the clamp's 3 nUT, and a2 rises 362 mV. The chain still recovers within 2.42 us, against 2.48 us at -40 dBm at the same corner.

The run logs are in `build/crossings/` after `make crossings`, one file a bench and corner, and they are not committed.
