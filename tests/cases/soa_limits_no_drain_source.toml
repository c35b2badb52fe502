# Device voltages, magnitudes, without the drain-source limit
[device_voltage_v]
gate_source_max = 5.5
gate_drain_max = 5.5
