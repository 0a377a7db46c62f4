# Behavioural model, first cut

Failure 1. The first model_gain run at tt read 1.50 dB against the 1 dB limit (model 26.08 dB, transistors 24.65 dB, `signoff sim signoff/megrim_quad.toml model_gain --corner tt --samples 0`, 2026-12-23).

Cause. Two approximations, each pushing the model high:
- The switches were taken as fully on between their threshold crossings and off outside, so every window conducted at full strength up to its edges.
- The stage's short-circuit current was taken per volt at the port with the core node shorted. The common-gate input impedance depends on its drain load, so the port voltage under the core's load is higher than with the drain shorted.

Fix.
- Each switch's conductance now follows its own gate waveform, scaled by a nominal unit's channel curve.
- The stage is a two-port. The model reads the short-circuit current per volt of source EMF, and the port voltage shorted and open. It then sets the port voltage under the core's load by superposition.
- The error fell to 0.42 dB at tt and 0.13 to 0.32 dB at the other corners.

Failure 2. One deck first held both the stage and the core. Its transient stopped at t = 0.2 ns with the time step too small at the vcm copy, and slowed to femtosecond steps once a 1 ohm resistor was put between the stage's core side and its holding source.

Fix. The stage's deck (benches/model_gm.sp) has no transient and runs apart from the core's (benches/model_core.sp). Its runs take 0.3 CPU seconds.
