"""Device-voltage bench of the sampling switch"""

import sys
from pathlib import Path

from kiesa.checks.soa import SoaError, check, read_devices, read_limits, read_waveforms
from kiesa.comparator import read_devices as read_block
from kiesa.sampling import (C_SIDE, CAPACITOR_CORNERS, CONNECTIONS, SECTION, circuit_values,
                            read_capacitor)
from kiesa.sim import bench_environment, run_ngspice
from kiesa.sizing import read_design

CELL = "sar10_sample"
DESIGN = Path("design") / "sar10.toml"

# Fastest full-scale input edge of the datasheet, during track and between samples
EDGE_S = 5e-9

# One 1.4 us transient in three parts, each side on its own switch. Part 1
# holds each input at a rail through track and hold. Part 2 changes the
# input by full scale in hold, so that track starts with TOP at the other
# rail. Part 3 steps the input by full scale in the middle of track.
TIMELINE = """\
Vdd vdd 0 {vdd}
Vsample sample 0 pwl(0 {vdd} 156n {vdd} 156.1n 0 400n 0 400.1n {vdd} 556n {vdd} 556.1n 0
+ 800n 0 800.1n {vdd} 956n {vdd} 956.1n 0 1100n 0 1100.1n {vdd} 1256n {vdd} 1256.1n 0)
Vinp inp_source 0 pwl(0 {vdd} 600n {vdd} %(change)g 0 1150n 0 %(step)g {vdd})
Vinn inn_source 0 pwl(0 0 600n 0 %(change)g {vdd} 1150n {vdd} %(step)g 0)
Rinp inp_source inp 50
Rinn inn_source inn 50
Xp vdd 0 inp topp sample %(cell)s
Xn vdd 0 inn topn sample %(cell)s
Ctopp topp 0 %(load)g
Ctopn topn 0 %(load)g
"""

# Bench nodes of each instance's ports, in the order of the cell's .subckt line
PORTS = {"xp": {"VDD": "vdd", "VSS": "0", "VIN": "inp", "TOP": "topp", "SAMPLE": "sample"},
         "xn": {"VDD": "vdd", "VSS": "0", "VIN": "inn", "TOP": "topn", "SAMPLE": "sample"}}


def deck(header, netlist, vectors, load):
    """Return the transient deck that writes every terminal voltage."""
    lines = [f"device-voltage bench of {CELL}", f".include {header}", f".include {netlist}", "",
             TIMELINE % {"change": 600e-9 + EDGE_S, "step": 1150e-9 + EDGE_S, "cell": CELL,
                         "load": load},
             ".control", "set wr_vecnames", "set wr_singlescale", "tran 20p 1400n",
             "wrdata waveforms.txt " + " ".join(f"v({vector})" for vector in vectors),
             ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    # Environment of the run
    run = bench_environment("soa.py", ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER",
                                       "SIGNOFF_NETLIST"))
    folder, header, netlist = run["SIGNOFF_DIR"], run["SIGNOFF_HEADER"], run["SIGNOFF_NETLIST"]
    corner = run["SIGNOFF_CORNER"]

    try:
        # Devices and the nets to record
        devices = read_devices(netlist.read_text(errors="replace"), CELL)
        port_nets = set(PORTS["xp"]) | {port.lower() for port in PORTS["xp"]}
        inner = sorted({net for device in devices
                        for net in (device.drain, device.gate, device.source)} - port_nets)
        vectors = [f"{prefix}.{net}" for prefix in PORTS for net in inner]
        vectors += sorted({node for ports in PORTS.values() for node in ports.values()} - {"0"})

        # Load of each side: the array, its wiring and the comparator input at this
        # corner's capacitor corner, or at nominal for a corner of no table entry
        design = read_design(DESIGN)
        block = read_block(design, SECTION, CONNECTIONS)
        table_corner = corner if corner in CAPACITOR_CORNERS else "tt_3v3_27c"
        load = circuit_values(block, read_capacitor(design), design,
                              table_corner)[C_SIDE]
        print(f"* {len(devices)} devices of {CELL}, {len(inner)} inner nets, load "
              f"{load * 1e12:.3f} pF a side from the table corner {table_corner}", flush=True)

        # Transient and the check of both instances
        path = folder / "soa.sp"
        path.write_text(deck(header, netlist, vectors, load))
        run_ngspice(path, folder)
        waveforms = read_waveforms(folder / "waveforms.txt")
        limits = read_limits(DESIGN)
        failed, worst = 0, {"gate_source": 0.0, "gate_drain": 0.0, "drain_source": 0.0}
        for prefix, ports in PORTS.items():
            verdict = check(devices, waveforms, prefix, limits, grounds=("0",), ports=ports)
            for stress in verdict.stresses:
                print(f"* {prefix} {stress.line()}", flush=True)
            failed += verdict.failed
            for quantity in worst:
                worst[quantity] = max(worst[quantity],
                                      getattr(verdict.worst[quantity], quantity).value_v)
    except (OSError, ValueError, RuntimeError, SoaError) as error:
        sys.exit(f"soa.py: {error}")

    # Figures
    print(f"vgs_max_v = {worst['gate_source']:.4f}")
    print(f"vgd_max_v = {worst['gate_drain']:.4f}")
    print(f"vds_max_v = {worst['drain_source']:.4f}")
    print(f"soa_pass = {0 if failed else 1}")


if __name__ == "__main__":
    main()
