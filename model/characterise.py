#!/usr/bin/env python3
"""Parameters of the real-number model from block simulations at one corner and range.

Run from the project's root with signoff's SIGNOFF_* variables set (a command bench),
as `python3 model/characterise.py RANGE OUTPUT.params`.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BRIDGE_PORTS = ["dp", "dn", "sense", "ref", "outp", "outn"]
BANK_HZ = [1e8, 1e9, 2e9, 4e9, 6e9, 1e10]
MIXER_HZ = [1e8, 3e8, 1e9, 3e9, 6e9, 1e10]
BANK_SETTINGS = [(0, 0), (63, 0), (0, 1), (32, 0)]
IF_HZ = [1e6, 5e6, 15e6, 25e6, 35e6, 45e6]


class SimulationError(RuntimeError):
    """A block simulation that failed or left no result."""


def wire_loads():
    """The top cell's estimated wire loads by node, as its netlist gives them."""
    loads = {}
    for line in (ROOT / "ip" / "bilharm.sp").read_text().splitlines():
        words = line.split()
        if len(words) == 5 and words[3] == "cparasitic" and words[2] == "vss":
            loads[words[1]] = words[4]
    if not {"outp", "dp", "dn", "lop", "lon", "mixp", "mixn", "ifp", "ifn"} <= set(loads):
        raise SimulationError("the top cell's wire loads are not where they were")
    return loads


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
    return value


def vdd_volts():
    return float(environment("vdd"))


def deck_head(title, sensor_range):
    lines = [title,
             f".include {environment('header')}",
             f".include {environment('netlist')}",
             f".include {Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / STANDARD_CELLS}",
             f".include {ROOT / 'ip' / 'bilharm.sp'}",
             f".param range={sensor_range}",
             "vdd vdd 0 {vdd}"]
    return "\n".join(lines) + "\n"


def run_deck(name, text, folder):
    """Run one deck in batch mode and return its output; any error fails the characterisation."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    failed = result.returncode != 0 or any(
        word in line.lower() for line in output.splitlines()
        for word in ("error", "singular matrix", "timestep too small", "failed"))
    if failed:
        raise SimulationError(f"{name}: ngspice failed, see {name}.log")
    return output


def tagged(output, tag):
    rows = []
    for line in output.splitlines():
        words = line.split()
        if words and words[0] == tag:
            rows.append(words[1:])
    if not rows:
        raise SimulationError(f"no line tagged {tag}")
    return rows


# bridge

def bridge_deck(sensor_range):
    text = deck_head("* model: bridge admittance matrix and the bank's wiring", sensor_range)
    text += "vrange rangepin 0 {range*vdd}\n"
    for driven in BRIDGE_PORTS:
        nodes = []
        for port in BRIDGE_PORTS:
            node = f"{port}_{driven}"
            level = 1 if port == driven else 0
            text += f"v{port}_{driven} {node} 0 dc 0 ac {level}\n"
            nodes.append(node)
        text += f"xb_{driven} {' '.join(nodes)} rangepin vdd 0 bridge\n"
    text += "vwsense wsense 0 dc 0 ac 1\nvwref wref 0 dc 0 ac 1\nxwiring wsense wref 0 bank_wiring\n"
    text += f"vwout wout 0 dc 0 ac 1\nxwout wout 0 cparasitic {wire_loads()['outp']}\n"
    text += ".control\nac lin 1 1e8 1e8\n"
    for row in BRIDGE_PORTS:
        for driven in BRIDGE_PORTS:
            text += (f"let re = real(-i(v{row}_{driven}))\nlet im = imag(-i(v{row}_{driven}))\n"
                     f"echo \"y {row} {driven} $&re $&im\"\n")
    for node in ("wsense", "wref", "wout"):
        text += f"let re = real(-i(v{node}))\nlet im = imag(-i(v{node}))\necho \"wiring {node} $&re $&im\"\n"
    text += ".endc\n.end\n"
    return text


def bridge_parameters(output):
    omega = 2 * math.pi * 1e8
    y = {(row, column): complex(float(re), float(im)) for row, column, re, im in tagged(output, "y")}
    parameters = {}

    def to_ground(node):
        return sum(y[node, column] for column in BRIDGE_PORTS)

    parameters["arm_sense_ff"] = -y["sense", "dp"].imag / omega * 1e15
    parameters["arm_ref_ff"] = -y["ref", "dn"].imag / omega * 1e15
    parameters["couple_sense_ff"] = -y["outp", "sense"].imag / omega * 1e15
    parameters["couple_ref_ff"] = -y["outp", "ref"].imag / omega * 1e15
    parameters["couple_sr_ff"] = -y["sense", "ref"].imag / omega * 1e15
    for node, name in (("sense", "sense_node"), ("ref", "ref_node"), ("outp", "out_node")):
        value = to_ground(node)
        parameters[f"{name}_ff"] = value.imag / omega * 1e15
        parameters[f"{name}_us"] = value.real * 1e6
    # outn with the drive at rest: the dummy arms' load on the mixer's other port
    parameters["outn_self_ff"] = y["outn", "outn"].imag / omega * 1e15
    parameters["outn_self_us"] = y["outn", "outn"].real * 1e6
    wiring = {node: complex(float(re), float(im)) for node, re, im in tagged(output, "wiring")}
    parameters["wiring_sense_ff"] = wiring["wsense"].imag / omega * 1e15
    parameters["wiring_ref_ff"] = wiring["wref"].imag / omega * 1e15
    parameters["wiring_out_ff"] = wiring["wout"].imag / omega * 1e15
    for name in ("arm_sense_ff", "arm_ref_ff", "couple_sense_ff", "couple_ref_ff"):
        if parameters[name] <= 0:
            raise SimulationError(f"{name} is {parameters[name]:.4g}, not a capacitance")
    return parameters


# trim bank

def bank_deck(sensor_range):
    text = deck_head("* model: trim bank admittance at ref and floor against code and frequency", sensor_range)
    for bit in range(6):
        text += f"vb{bit} b{bit} 0 0\nxb{bit} t{bit} b{bit} vdd 0 sg13g2_buf_2\n"
    text += ("vbround bround 0 0\nxbround round bround vdd 0 sg13g2_buf_2\n"
             "vbrange brange 0 {range*vdd}\nxbrange rng brange vdd 0 sg13g2_buf_2\n"
             "vref bankref 0 dc 0 ac 1\nvfloor bankfloor 0 dc 0 ac 1\n"
             "xbank bankref bankfloor t0 t1 t2 t3 t4 t5 round rng vdd 0 trim_bank\n")
    text += ".control\nop\n"
    for code, rounding in BANK_SETTINGS:
        for bit in range(6):
            text += f"alter vb{bit} dc = {(code >> bit & 1) * vdd_volts()}\n"
        text += f"alter vbround dc = {rounding * vdd_volts()}\n"
        for frequency in BANK_HZ:
            text += (f"ac lin 1 {frequency:g} {frequency:g}\n"
                     "let ref_re = real(-i(vref))\nlet ref_im = imag(-i(vref))\n"
                     "let floor_re = real(-i(vfloor))\nlet floor_im = imag(-i(vfloor))\n"
                     f"echo \"bank {code} {rounding} {frequency:g} $&ref_re $&ref_im $&floor_re $&floor_im\"\n")
    text += ".endc\n.end\n"
    return text


def fit_lossy(frequencies, admittances, name):
    """Fit Y = jw (C_fixed + C_lossy / (1 + jw tau)), returned in fF, fF and ps.

    One lossless part and one series-RC part follow the bank's measured admittance
    from 0.1 to 10 GHz, where the switches' resistance takes over.
    """
    omega = 2 * math.pi * np.asarray(frequencies)
    capacitance = np.asarray(admittances) / (1j * omega) * 1e15
    scale = np.max(np.abs(capacitance))

    def residual(values):
        fixed, lossy, tau = values
        model = fixed + lossy / (1 + 1j * omega * tau * 1e-12)
        error = (model - capacitance) / scale
        return np.concatenate([error.real, error.imag])

    start = [capacitance[0].real * 0.5, capacitance[0].real * 0.5, 3.0]
    result = least_squares(residual, start, bounds=([-np.inf, -np.inf, 0], [np.inf, np.inf, 200]))
    if not result.success:
        raise SimulationError(f"the fit of {name} did not converge")
    worst = np.max(np.abs(residual(result.x))) * scale
    return {f"{name}_fixed_ff": result.x[0], f"{name}_lossy_ff": result.x[1],
            f"{name}_tau_ps": result.x[2]}, worst


def bank_parameters(output):
    table = {}
    for code, rounding, frequency, ref_re, ref_im, floor_re, floor_im in tagged(output, "bank"):
        key = (int(float(code)), int(float(rounding)), float(frequency))
        table[key] = (complex(float(ref_re), float(ref_im)), complex(float(floor_re), float(floor_im)))
    parameters, fits = {}, {}

    def series(code, rounding, which):
        return [table[code, rounding, frequency][which] for frequency in BANK_HZ]

    base = series(0, 0, 0)
    top = series(63, 0, 0)
    half = series(0, 1, 0)
    for name, values in (("bank", base),
                         ("step", [(high - low) / 63 for high, low in zip(top, base)]),
                         ("half", [(high - low) for high, low in zip(half, base)]),
                         ("floor", series(0, 0, 1))):
        found, worst = fit_lossy(BANK_HZ, values, name)
        parameters.update(found)
        fits[name] = worst
    return parameters, fits, table


# mixer and IF amplifier

def ifchain_deck(sensor_range):
    loads = wire_loads()
    text = deck_head("* model: mixer input, IF amplifier and comparator low-pass, LO held in one phase", sensor_range)
    text += f"""vlop lop 0 {{vdd}}
vlon lon 0 0
vstrobe strobe 0 0
* the amplifier's source: the bridge with its wiring, driver held, signal current at its outputs
vdrive drive 0 {{vdd}}
rdp drive dp 50
rdn dn 0 50
vrange rangepin 0 {{range*vdd}}
xbridge dp dn sense ref rfp rfn rangepin vdd 0 bridge
xwbank sense ref 0 bank_wiring
xwoutp rfp 0 cparasitic {loads['outp']}
xwoutn rfn 0 cparasitic {loads['outn']}
isigp 0 rfp dc 0 ac 1
isign 0 rfn dc 0 ac -1
* current meters into the mixer
vmp rfp rfpm 0
vmn rfn rfnm 0
xmixer rfpm rfnm lop lon mixp mixn 0 mixer
xamp mixp mixn ifp ifn vdd 0 if_amp
xcomp ifn ifp strobe comp vdd 0 comparator
xwmixp mixp 0 cparasitic {loads['mixp']}
xwmixn mixn 0 cparasitic {loads['mixn']}
xwifp ifp 0 cparasitic {loads['ifp']}
xwifn ifn 0 cparasitic {loads['ifn']}
cadcp ifp 0 200f
cadcn ifn 0 200f
* common-mode input admittance with the amplifier's summing nodes as they are
vcm cms 0 dc 0 ac 1
ccm cms cmin 10n
vmc cmin cmport 0
xmixerc cmport cmport lop lon cmsp cmsn 0 mixer
xampc cmsp cmsn cmop cmon vdd 0 if_amp
xcompc cmon cmop strobe compc vdd 0 comparator
xwcmsp cmsp 0 cparasitic {loads['mixp']}
xwcmsn cmsn 0 cparasitic {loads['mixn']}
xwcmop cmop 0 cparasitic {loads['ifp']}
xwcmon cmon 0 cparasitic {loads['ifn']}
cadccp cmop 0 200f
cadccn cmon 0 200f
* input admittance with the summing nodes held, as the loop holds them at the IF
vlp rflp 0 dc 0 ac 1
clp rflp rfl 10n
vholdp holdp 0 dc 0.3
vholdn holdn 0 dc 0.3
xmixerl rfl rfln lop lon holdp holdn 0 mixer
crfln rfln 0 10n
.control
op
let common = v(mixp)
alter vholdp dc = $&common
alter vholdn dc = $&common
echo "common $&common"
"""
    for frequency in IF_HZ:
        text += (f"ac lin 1 {frequency:g} {frequency:g}\n"
                 "let zt = (v(ifp) - v(ifn)) / (i(vmp) - i(vmn))\n"
                 "let lp = v(xcomp.inp_f) / v(ifn)\n"
                 "let zt_re = real(zt)\nlet zt_im = imag(zt)\nlet lp_re = real(lp)\nlet lp_im = imag(lp)\n"
                 f"echo \"ifamp {frequency:g} $&zt_re $&zt_im $&lp_re $&lp_im\"\n")
    for frequency in MIXER_HZ:
        text += (f"ac lin 1 {frequency:g} {frequency:g}\n"
                 "let y_re = real(-i(vlp))\nlet y_im = imag(-i(vlp))\n"
                 "let cm = i(vmc) / v(cmport)\nlet cm_re = real(cm)\nlet cm_im = imag(cm)\n"
                 f"echo \"mixer {frequency:g} $&y_re $&y_im $&cm_re $&cm_im\"\n")
    text += ".endc\n.end\n"
    return text


def ifchain_parameters(output):
    parameters = {}
    rows = tagged(output, "ifamp")
    frequencies = np.array([float(row[0]) for row in rows])
    response = np.array([complex(float(row[1]), float(row[2])) for row in rows])
    lowpass = np.array([complex(float(row[3]), float(row[4])) for row in rows])

    # transimpedance over a second-order denominator
    def residual(values):
        gain, f0, q = values
        ratio = frequencies / (f0 * 1e6)
        model = gain / (1 + 1j * ratio / q - ratio ** 2)
        error = (model - response) / abs(response[0])
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, [response[0].real, 100.0, 0.7], bounds=([-np.inf, 1, 0.05], [np.inf, 1e4, 20]))
    if not result.success:
        raise SimulationError("the IF amplifier's fit did not converge")
    parameters["if_transimpedance_ohm"], parameters["if_f0_mhz"], parameters["if_q"] = result.x
    if_fit = np.max(np.abs(residual(result.x)))

    # comparator's input low-pass, first order, from its phase at 5 MHz
    index = int(np.argmin(np.abs(frequencies - 5e6)))
    angle = -np.angle(lowpass[index])
    if not 0 < angle < math.pi / 2:
        raise SimulationError("the comparator's input low-pass has no first-order lag at 5 MHz")
    parameters["lowpass_mhz"] = frequencies[index] / math.tan(angle) / 1e6
    parameters["lowpass_gain"] = abs(lowpass[int(np.argmin(frequencies))])

    rows = tagged(output, "mixer")
    frequencies = np.array([float(row[0]) for row in rows])
    admittance = np.array([complex(float(row[1]), float(row[2])) for row in rows])
    common = np.array([complex(float(row[3]), float(row[4])) for row in rows])
    omega = 2 * math.pi * frequencies

    # input as a conductance with a lag beside a capacitance
    def residual_mixer(values):
        conductance, capacitance, tau = values
        model = conductance * 1e-6 / (1 + 1j * omega * tau * 1e-12) + 1j * omega * capacitance * 1e-15
        error = (model - admittance) / abs(admittance[0])
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual_mixer, [admittance[0].real * 1e6, 10.0, 1.0],
                           bounds=([0, -np.inf, 0], [np.inf, np.inf, 1e3]))
    if not result.success:
        raise SimulationError("the mixer's fit did not converge")
    parameters["mixer_us"], parameters["mixer_ff"], parameters["mixer_tau_ps"] = result.x
    mixer_fit = np.max(np.abs(residual_mixer(result.x)))

    # The single-ended signal at outp puts half its current into the summing nodes'
    # common mode, which the loop does not hold at the drive frequency. Their
    # common-mode admittance is what is left of the ports tied together once the
    # two input branches are taken off.
    # Above 1 GHz the branches dominate and the difference is noise, so the
    # conductance and capacitance are fitted up to 1 GHz only.
    summing = 1 / (1 / common - 1 / (2 * admittance))
    low = frequencies <= 1e9
    design = np.concatenate([np.column_stack([np.ones(low.sum()), np.zeros(low.sum())]),
                             np.column_stack([np.zeros(low.sum()), omega[low]])])
    weights = 1 / np.concatenate([np.abs(summing[low]), np.abs(summing[low])])
    target = np.concatenate([summing[low].real, summing[low].imag])
    (conductance, capacitance), *_ = np.linalg.lstsq(design * weights[:, None], target * weights, rcond=None)
    parameters["summing_us"] = conductance * 1e6
    parameters["summing_ff"] = capacitance * 1e15
    model = conductance + 1j * omega[low] * capacitance
    summing_fit = float(np.max(np.abs(model - summing[low]) / np.abs(summing[low])))
    return parameters, {"if_amp": if_fit, "mixer": mixer_fit, "summing": summing_fit}


# buffers

def buffer_deck(sensor_range):
    loads = wire_loads()
    text = deck_head("* model: drive and LO buffers into their loads, delay and edges", sensor_range)
    text += f""".param period=1n
vclk clks 0 pulse(0 {{vdd}} 0.2n 30p 30p {{period/2 - 30p}} {{period}})
rclk clks clk 50
vlclk lclks 0 pulse(0 {{vdd}} 0.2n 30p 30p {{period/2 - 30p}} {{period}})
rlclk lclks lclk 50
vrange rangepin 0 {{range*vdd}}
xdrive clk dp dn vdd 0 drive_buffer
xbridge dp dn sense ref outp outn rangepin vdd 0 bridge
xbank ref sense 0 0 0 0 0 0 0 rangepin vdd 0 trim_bank
xwbank sense ref 0 bank_wiring
csensor sense 0 50f
xwdp dp 0 cparasitic {loads['dp']}
xwdn dn 0 cparasitic {loads['dn']}
xlo lclk lop lon vdd 0 lo_buffer
xwlop lop 0 cparasitic {loads['lop']}
xwlon lon 0 cparasitic {loads['lon']}
xwoutp outp 0 cparasitic {loads['outp']}
xwoutn outn 0 cparasitic {loads['outn']}
vholdp holdp 0 0.3
vholdn holdn 0 0.3
xmixer outp outn lop lon holdp holdn 0 mixer
.csparam supply={{vdd}}
.tran 2p 4.6n 0 2p
.control
run
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply
meas tran drive_delay trig v(clk) val=half rise=3 targ v(dp) val=half rise=3
meas tran drive_delay_dn trig v(clk) val=half rise=3 targ v(dn) val=half fall=3
meas tran drive_rise trig v(dp) val=low rise=3 targ v(dp) val=high rise=3
meas tran drive_fall trig v(dp) val=high fall=3 targ v(dp) val=low fall=3
meas tran lo_delay trig v(lclk) val=half rise=3 targ v(lop) val=half rise=3
meas tran drive_top avg v(dp) from=3.55n to=3.85n
meas tran drive_bottom avg v(dp) from=4.05n to=4.35n
echo "buffers $&drive_delay $&drive_delay_dn $&drive_rise $&drive_fall $&lo_delay $&drive_top $&drive_bottom"
.endc
.end
"""
    return text


def buffer_parameters(output):
    (values,) = tagged(output, "buffers")
    delay, delay_dn, rise, fall, lo_delay, top, bottom = (float(word) for word in values)
    period = 1e-9
    # a rising dp within half a period of the clock's rise means dp follows the clock
    if not 0 < delay < period / 2 or not 0 < lo_delay < period / 2:
        raise SimulationError("dp or lop does not follow its clock within half a period")
    return {"drive_delay_ps": 0.5 * (delay + delay_dn) * 1e12,
            "drive_edge_ps": 0.5 * (rise + fall) / 0.6 * 1e12,
            "drive_swing_v": top - bottom,
            "lo_delay_ps": lo_delay * 1e12}


# whole characterisation

def characterise(folder, sensor_range):
    folder = Path(folder)
    parameters = {"range": sensor_range}
    parameters.update(bridge_parameters(run_deck("model_bridge", bridge_deck(sensor_range), folder)))
    bank, bank_fits, _ = bank_parameters(run_deck("model_bank", bank_deck(sensor_range), folder))
    parameters.update(bank)
    chain, chain_fits = ifchain_parameters(run_deck("model_ifchain", ifchain_deck(sensor_range), folder))
    parameters.update(chain)
    parameters.update(buffer_parameters(run_deck("model_buffers", buffer_deck(sensor_range), folder)))
    return parameters, {**bank_fits, **chain_fits}


def write_parameters(path, parameters, fits):
    corner = environment("corner")
    lines = [f"# generated by model/characterise.py from block simulations at corner {corner}, "
             f"range {parameters['range']}; do not edit",
             f"# vdd {environment('vdd')} V, temperature {environment('temp')} C",
             "# worst fit error of each fitted block: "
             + ", ".join(f"{name} {value:.3g}" for name, value in fits.items())]
    lines += [f"{name} {value:.9g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 3:
        print("usage: characterise.py RANGE OUTPUT.params", file=sys.stderr)
        return 2
    try:
        parameters, fits = characterise(environment("dir"), int(argv[1]))
    except SimulationError as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    write_parameters(argv[2], parameters, fits)
    for name, value in parameters.items():
        print(f"# {name} {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
