* DRAM output driver model

* Pull-up and pull-down legs share one 40 ohm conductance, split by data, so the
* output impedance stays at 40 ohm through an edge. Controls are clamped to 0..1 V.
.subckt dram_driver pin data en vddq
Bup vddq pin I = (v(vddq) - v(pin)) * min(max(v(en), 0), 1) * min(max(v(data), 0), 1) / 40
Bdown pin 0 I = v(pin) * min(max(v(en), 0), 1) * (1 - min(max(v(data), 0), 1)) / 40

* keep a released pin defined
Rleak pin 0 1g
.ends dram_driver
