# ----------------------------------------------------------------------
# bench.py  model fitted at one corner against the transistors
# ----------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

from model import channel, measure

DECKS = Path(__file__).resolve().parent / 'decks'

# input sweep of the transistor channel, as in benches/gain.sp
LEVELS_MV  = (0, 25, 50, 75, 100, 125, 150)
FIRST_HOLD = 3.501e-6     # first falling clk edge with run high
PERIOD     = 1e-6
READ_DELAY = 400e-9       # hold edge to the read of the held output
STEP_DELAY = 20e-9        # read to the next level

FULL_SCALE = 0.150
SLEW_START = 22e-9        # gate step of ota.sp ends at 21 ns
GATE_FREQUENCY = 100e3    # where the gate capacitance is read


class SimulationError(Exception):
    """A simulation failed or left no figures."""


# ======================================================================
# Decks
# ======================================================================

def write_deck(folder, name, **fields):
    text = (DECKS / name).read_text()
    for key, value in fields.items():
        text = text.replace(f'@{key}@', str(value))
    left = re.findall(r'@\w+@', text)
    if left:
        raise SimulationError(f'{name}: no value for {", ".join(sorted(set(left)))}')
    path = folder / name
    path.write_text(text)
    return path


def simulate(deck):
    """Run one deck in its folder; any error line fails it.

    A control block that names a vector the run did not save only warns, and
    its check then passes, so that warning fails the deck as well.
    """
    log = deck.with_suffix('.log')
    with open(log, 'w') as handle:
        result = subprocess.run(['ngspice', '-b', deck.name], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors='replace')
    errors = [line for line in text.splitlines()
              if re.match(r'\s*error\b', line, re.I) or 'is not available' in line]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f'exit {result.returncode}'
        raise SimulationError(f'{deck.name} failed ({detail}), see {log}')
    return text


# ======================================================================
# Block fits
# ======================================================================

def unit_capacitors(folder, common, sizes):
    units = '\n'.join(f'vunit{k}  unit{k}  0  dc 0  ac 1\n'
                      f'xunit{k}  unit{k}  0  cap_cmim  w={w:.6g}  l={l:.6g}'
                      for k, (w, l) in enumerate(sizes))
    measures = '\n'.join(f'let unit{k}_ff = -imag(i(vunit{k}))/(2*pi*1meg)/1f\n'
                         f'print unit{k}_ff' for k in range(len(sizes)))
    text = simulate(write_deck(folder, 'capacitors.sp', units=units, measures=measures, **common))
    values = measure.printed(text, [f'unit{k}_ff' for k in range(len(sizes))])
    return {size: values[f'unit{k}_ff'] * 1e-15 for k, size in enumerate(sizes)}


def core_plates(netlist_text, folder, common):
    """Top-plate capacitances of the extracted core, without the blocks on xp and xn."""
    lines = measure.subcircuit(netlist_text, 'core')
    sizes = measure.mim_sizes(lines)
    if not sizes:
        raise measure.MeasureError('the core holds no MIM capacitor')
    between = measure.capacitances(lines, unit_capacitors(folder, common, sizes))

    def plate(top, hold, other_hold, output, other_output):
        return channel.TopPlate(
            sample=measure.pair(between, top, hold),
            cross_sample=measure.pair(between, top, other_hold),
            feedback=measure.pair(between, top, output),
            cross_feedback=measure.pair(between, top, other_output),
            ground=0.0)

    plate_p = plate('xp', 'hp', 'hn', 'outp', 'outn')
    plate_n = plate('xn', 'hn', 'hp', 'outn', 'outp')
    bridge = measure.pair(between, 'xp', 'xn')
    for top, known in (('xp', plate_p), ('xn', plate_n)):
        rest = measure.node_total(between, top) - known.total(bridge)
        known.ground = rest
    for name, value in (('Cs of xp', plate_p.sample), ('Cs of xn', plate_n.sample),
                        ('Cf of xp', plate_p.feedback), ('Cf of xn', plate_n.feedback)):
        if value <= 0:
            raise measure.MeasureError(f'{name} is missing from the extracted core')
    couplings = (measure.pair(between, 'sw', 'xp'), measure.pair(between, 'sw', 'xn'))
    return plate_p, plate_n, bridge, couplings


def ota_figures(folder, common, gate_step):
    text = simulate(write_deck(folder, 'ota.sp', gate_step=f'{gate_step:.6g}', **common))
    scalars = measure.printed(text, ['ron_ohm', 'azsw_ff'])
    response = measure.columns(folder / 'ota_ac.txt', ['frequency', 'gain_mag', 'gate_ff'])
    a0, gbw = measure.open_loop(response['frequency'], response['gain_mag'])
    nearest = abs(response['frequency'] - GATE_FREQUENCY).argmin()
    gate = response['gate_ff'][nearest] * 1e-15
    slew = measure.columns(folder / 'ota_slew.txt', ['time', 'held'])
    slew_rate = measure.slew_rate(slew['time'], slew['held'], SLEW_START)
    for name, value in (('gate capacitance', gate), ('autozero switch capacitance', scalars['azsw_ff']),
                        ('phi2 switch resistance', scalars['ron_ohm'])):
        if not value > 0:
            raise measure.MeasureError(f'{name} came out at {value:.4g}')
    return dict(a0=a0, gbw=gbw, slew_rate=slew_rate, ron_phi2=scalars['ron_ohm'],
                gate=gate, azsw=scalars['azsw_ff'] * 1e-15)


def noise_figures(folder, common, cs):
    text = simulate(write_deck(folder, 'noise.sp', cs=f'{cs:.6g}', **common))
    return measure.printed(text, ['sampled_uv', 'hold_out_uv'])


def injection_figures(folder, common):
    text = simulate(write_deck(folder, 'injection.sp', **common))
    return measure.printed(text, ['autozero_v', 'held_v', 'phi2_delay_ns'])


def fit(folder, netlist, temperature):
    common = dict(header=environment('SIGNOFF_HEADER'), netlist=netlist, decks=DECKS)
    plate_p, plate_n, bridge, (sw_xp, sw_xn) = core_plates(Path(netlist).read_text(), folder, common)

    cs_mean = 0.5 * (plate_p.sample + plate_n.sample)
    ct_mean = 0.5 * (plate_p.total(bridge) + plate_n.total(bridge))
    ota = ota_figures(folder, common, FULL_SCALE * cs_mean / ct_mean)
    for plate in (plate_p, plate_n):
        plate.ground += ota['gate'] + ota['azsw']

    noise = noise_figures(folder, common, cs_mean)
    injection = injection_figures(folder, common)

    parameters = channel.Parameters(
        plate_p=plate_p, plate_n=plate_n, bridge=bridge,
        coupling_sw_xp=sw_xp, coupling_sw_xn=sw_xn,
        a0=ota['a0'], gbw=ota['gbw'], slew_rate=ota['slew_rate'], ron_phi2=ota['ron_phi2'],
        offset_autozero=injection['autozero_v'],
        offset_injection=injection['held_v'] - injection['autozero_v'],
        phi2_delay=injection['phi2_delay_ns'] * 1e-9,
        sampled_noise=noise['sampled_uv'] * 1e-6,
        hold_noise=0.0,
        temperature=temperature)
    parameters.hold_noise = noise['hold_out_uv'] * 1e-6 / model_gain(parameters)
    return parameters


def model_gain(parameters):
    full = channel.charge_transfer(0.0, -FULL_SCALE, parameters.plate_p, parameters.plate_n,
                                   parameters.bridge, parameters.a0)
    return full / FULL_SCALE


# ======================================================================
# Transistor channel
# ======================================================================

def place_sequencer(folder, root):
    """Copy the compiled sequencer beside the decks and return its name for d_cosim.

    ngspice lowercases the model line, so a path with a capital letter would
    name a file that does not exist.
    """
    sequencer = root / 'build' / 'sequencer.vvp'
    if not sequencer.is_file():
        raise SimulationError(f'{sequencer} is missing')
    shutil.copy(sequencer, folder / 'sequencer.vvp')
    return './sequencer.vvp'


def sweep(folder, netlist, root):
    sequencer = place_sequencer(folder, root)
    stdcells = Path(environment('PDK_ROOT')) / 'ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'
    if not stdcells.is_file():
        raise SimulationError(f'{stdcells} is missing')

    points = ['0 0']
    measures = []
    for k, level_mv in enumerate(LEVELS_MV):
        hold = FIRST_HOLD + k * PERIOD
        read = hold + READ_DELAY
        if k > 0:
            step = read - PERIOD + STEP_DELAY
            points.append(f'{step:.6g} {-LEVELS_MV[k - 1] * 1e-3:.6g}')
            points.append(f'{step + STEP_DELAY:.6g} {-level_mv * 1e-3:.6g}')
        measures.append(f'let input_{k} = -9\nlet held_{k} = -9\n'
                        f'meas tran input_{k} find input at={hold:.6g}\n'
                        f'meas tran held_{k} find held at={read:.6g}\n'
                        f'if input_{k} = -9 or held_{k} = -9\n  let failed = 1\nend\n'
                        f'print input_{k} held_{k}')
    stop = FIRST_HOLD + (len(LEVELS_MV) - 1) * PERIOD + READ_DELAY + STEP_DELAY

    deck = write_deck(folder, 'sweep.sp', header=environment('SIGNOFF_HEADER'), netlist=netlist,
                      stdcells=stdcells, root=root, sequencer=sequencer,
                      sw_pwl='  '.join(points), stop=f'{stop:.6g}',
                      first_hold=f'{FIRST_HOLD:.6g}', measures='\n'.join(measures))
    text = simulate(deck)
    names = [f'{kind}_{k}' for k in range(len(LEVELS_MV)) for kind in ('input', 'held')]
    values = measure.printed(text, names)
    inputs = [values[f'input_{k}'] for k in range(len(LEVELS_MV))]
    held = [values[f'held_{k}'] for k in range(len(LEVELS_MV))]
    for level_mv, applied in zip(LEVELS_MV, inputs):
        if abs(applied - level_mv * 1e-3) > 1e-3:
            raise measure.MeasureError(f'the input at the {level_mv} mV hold edge read {applied * 1e3:.3f} mV')
    return held


# ======================================================================
# Bench
# ======================================================================

def figures(parameters, transistors):
    cs, cf, cp = channel.mean_plate(parameters)
    beta = channel.feedback_factor(cs, cf, cp)
    model = [channel.held_output(parameters, 0.0, -level_mv * 1e-3, READ_DELAY) for level_mv in LEVELS_MV]
    error, worst = measure.worst_difference(model, transistors)
    table = {
        'cs_ff':               cs / 1e-15,
        'cf_ff':               cf / 1e-15,
        'cp_ff':               cp / 1e-15,
        'coupling_sw_xn_ff':   parameters.coupling_sw_xn / 1e-15,
        'a0':                  parameters.a0,
        'gbw_mhz':             parameters.gbw / 1e6,
        'slew_v_per_us':       parameters.slew_rate / 1e6,
        'ron_phi2_ohm':        parameters.ron_phi2,
        'tau_ns':              channel.time_constant(parameters.gbw, beta, parameters.ron_phi2, cs) / 1e-9,
        'offset_autozero_mv':  parameters.offset_autozero / 1e-3,
        'offset_injection_mv': parameters.offset_injection / 1e-3,
        'ktc_uv':              channel.ktc_noise(cs, parameters.temperature) / 1e-6,
        'sampled_uv':          parameters.sampled_noise / 1e-6,
        'hold_uv':             parameters.hold_noise / 1e-6,
        'input_noise_uv':      channel.input_noise(parameters.sampled_noise, parameters.hold_noise) / 1e-6,
        'gain':                model_gain(parameters),
        'worst_level_mv':      LEVELS_MV[worst],
        'error_mv':            error / 1e-3,
    }
    return model, table


def environment(name):
    if not os.environ.get(name):
        raise SimulationError(f'{name} is not set; the bench runs under signoff')
    return os.environ[name]


def main():
    folder = Path(environment('SIGNOFF_DIR'))
    netlist = environment('SIGNOFF_NETLIST')
    temperature = float(environment('SIGNOFF_TEMP'))
    root = Path.cwd()

    parameters = fit(folder, netlist, temperature)
    transistors = sweep(folder, netlist, root)
    model, table = figures(parameters, transistors)

    # Only error_mv is judged, so the fit and the sweep go to model.json.
    record = dict(corner=os.environ.get('SIGNOFF_CORNER', ''), parameters=asdict(parameters),
                  levels_mv=list(LEVELS_MV), model_v=model, transistors_v=transistors, figures=table)
    (folder / 'model.json').write_text(json.dumps(record, indent=1))
    print(f'error_mv = {table["error_mv"]:.6g}')


if __name__ == '__main__':
    try:
        main()
    except (measure.MeasureError, SimulationError, OSError) as error:
        print(f'Error: {error}', file=sys.stderr)
        sys.exit(1)
