#!/usr/bin/env python3
"""bank_wiring: the bank's wiring resistance, iin pin through R0 to the vss pin
(DR-4), from Magic's resistance extraction of the drawn bank.

A command bench of signoff/bank.toml, run once for each corner in
$SIGNOFF_DIR. It extracts build/layout/bank.gds with Magic's extresist (every
net split into its metal, contact and via resistors), then drives 2 mA from
the iin pin to the vss pin with en low (R0 on) twice at the corner: on that
RC netlist, and on $SIGNOFF_NETLIST, signoff's extraction of the same layout
with capacitance only. The difference is the wiring:

    wiring_ohm = (v(iin) on RC - v(iin) on C) / 2 mA
    iin2m_mv   = v(iin) on RC: iin at 2 mA on R0 plus 2 mA x the wiring

Magic's resistances are its tech file's nominal sheet and via values at every
corner. Exits non-zero when an extraction or a simulation fails.
"""
import os
import re
import subprocess
import sys

IBIG = 2e-3
GDS = "build/layout/bank.gds"
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.tech/magic/sky130A.magicrc")


def fail(msg):
    print(f"bank_wiring: {msg}")
    sys.exit(1)


def run(cmd, cwd, log):
    with open(os.path.join(cwd, log), "w") as f:
        return subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT).returncode


def main():
    env = os.environ
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not env.get(k):
            fail(f"{k} is not set")
    wd = env["SIGNOFF_DIR"]
    gds = os.path.abspath(GDS)
    if not os.path.isfile(gds):
        fail(f"{GDS} is missing (make layout)")

    # 1) Magic: extract with resistance, every net, and write the RC netlist
    with open(os.path.join(wd, "rx.tcl"), "w") as f:
        f.write(f"""crashbackups stop
drc off
gds read {gds}
load bank
select top cell
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 1
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o bank_rc.spice
quit -noprompt
""")
    run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "rx.tcl"], wd, "rx.log")
    rc = os.path.join(wd, "bank_rc.spice")
    if not os.path.isfile(rc):
        fail("Magic wrote no RC netlist (rx.log)")
    text = open(rc).read()
    nres = len(re.findall(r"^R", text, re.M))
    if nres == 0:
        fail("the RC netlist has no resistors")
    # its subcircuit gets a name of its own, beside signoff's bank
    text = re.sub(r"^\.subckt bank\b", ".subckt bank_rc", text, flags=re.M)
    open(os.path.join(wd, "bank_rc.spice"), "w").write(text)

    # 2) the same 2 mA operating point on both netlists
    with open(os.path.join(wd, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    vdd = env["SIGNOFF_VDD"]
    out = {}
    for tag, inc, cell in (("rc", rc, "bank_rc"), ("c", env["SIGNOFF_NETLIST"], "bank")):
        deck = f"""bank_wiring {tag}: R0 on (en low), {IBIG * 1e3:g} mA from the iin pin to the vss pin
.include {env['SIGNOFF_HEADER']}
.include {inc}
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 0
Vs0 s0 0 0
Vs1 s1 0 0
Vs2 s2 0 0
Vs3 s3 0 0
Vs4 s4 0 0
Vs0h s0h 0 0
Vs1h s1h 0 0
Vs2h s2h 0 0
Vs3h s3h 0 0
Vs4h s4h 0 0
Iin 0 iin {IBIG}
x1 iin s0 s1 s2 s3 s4 s0h s1h s2h s3h s4h en vdd vss {cell}
.control
op
let v = v(iin)
echo "viin = $&v"
.endc
.end
"""
        name = f"wiring_{tag}.sp"
        open(os.path.join(wd, name), "w").write(deck)
        code = run(["ngspice", "-b", name], wd, f"wiring_{tag}.log")
        log = open(os.path.join(wd, f"wiring_{tag}.log")).read()
        m = re.search(r"^viin = (\S+)", log, re.M)
        if code != 0 or not m or re.search(r"^Error", log, re.M):
            fail(f"the {tag} operating point failed (wiring_{tag}.log)")
        out[tag] = float(m.group(1))

    wiring = (out["rc"] - out["c"]) / IBIG
    print(f"bank_wiring: {nres} resistors in Magic's extraction; "
          f"v(iin) {out['c'] * 1e3:.4f} mV without wiring, {out['rc'] * 1e3:.4f} mV with")
    print(f"r0_2ma_ohm = {out['c'] / IBIG:.6g}")
    print(f"wiring_ohm = {wiring:.6g}")
    print(f"iin2m_mv = {out['rc'] * 1e3:.6g}")


if __name__ == "__main__":
    main()
