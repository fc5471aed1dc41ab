# ----------------------------------------------------------------------
# records.py  long model records written into doc/
# ----------------------------------------------------------------------

import argparse
import datetime
import json
import resource
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

from model import channel
from model.bench import FULL_SCALE, READ_DELAY, PERIOD

CONFIG             = 'signoff/isense.toml'
POINTS             = 1000
RAMP_SAMPLES       = 4096
CALIBRATION_POINTS = (0.1 * FULL_SCALE, 0.9 * FULL_SCALE)
SEED               = 1


# ======================================================================
# Fits, one signoff run of the model bench a corner
# ======================================================================

def git(*arguments):
    result = subprocess.run(['git', *arguments], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else 'unknown'


def fit(corner, output):
    """Run the model bench at one corner and keep its fit, or the failure."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(['signoff', 'sim', CONFIG, 'model', '--corner', corner],
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    commit = git('rev-parse', '--short', 'HEAD')
    if git('status', '--porcelain', '--untracked-files=no'):
        commit += ' with uncommitted changes'
    record = dict(corner=corner, commit=commit, date=datetime.date.today().isoformat(),
                  command=f'signoff sim {CONFIG} model --corner {corner}',
                  cpu_minutes=round(cpu / 60, 2), status='failed', reason='')
    bench = Path('build/signoff/isense.sim.model/spec/model') / corner / 'model.json'
    if result.returncode != 0 or not bench.is_file():
        lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
        record['reason'] = lines[0] if lines else f'signoff exited with {result.returncode}'
    else:
        record.update(json.loads(bench.read_text()))
        record['status'] = 'ok'
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(json.dumps(record, indent=1))
    print(f'{corner}: {record["status"]} {record["reason"]}')


def parameters_of(record):
    values = dict(record['parameters'])
    values['plate_p'] = channel.TopPlate(**values['plate_p'])
    values['plate_n'] = channel.TopPlate(**values['plate_n'])
    return channel.Parameters(**values)


def load(paths):
    records = [json.loads(Path(path).read_text()) for path in paths]
    if not records:
        sys.exit('Error: no fit records given')
    return records


# ======================================================================
# Model runs
# ======================================================================

def held_sweep(parameters, levels):
    return np.array([channel.held_output(parameters, 0.0, -level, READ_DELAY) for level in levels])


def linearity(parameters):
    levels = np.linspace(0.0, FULL_SCALE, POINTS)
    held = held_sweep(parameters, levels)
    slope, intercept = np.polyfit(levels, held, 1)
    deviation = held - (slope * levels + intercept)
    worst = int(np.argmax(np.abs(deviation)))
    return dict(levels=levels, deviation=deviation, gain=slope, offset=intercept,
                worst=deviation[worst], worst_level=levels[worst])


def ramp_spectrum(parameters):
    """Held samples of a ramp over RAMP_SAMPLES periods, with the model's noise."""
    levels = np.linspace(0.0, FULL_SCALE, RAMP_SAMPLES)
    drift = FULL_SCALE / (RAMP_SAMPLES - 1) * READ_DELAY / PERIOD
    gain = linearity_gain(parameters)
    sigma = channel.input_noise(parameters.sampled_noise, parameters.hold_noise) * gain
    noise = np.random.default_rng(SEED).normal(0.0, sigma, RAMP_SAMPLES)
    held = np.array([channel.held_output(parameters, 0.0, -level, READ_DELAY, dsw=-drift)
                     for level in levels]) + noise
    residual, spectrum = line_spectrum(levels, held)
    frequency = np.fft.rfftfreq(RAMP_SAMPLES, PERIOD)[1:]
    _, noise_alone = line_spectrum(levels, noise)
    return dict(frequency=frequency, spectrum=spectrum, rms=residual.std(), sigma=sigma,
                largest=largest_line(spectrum), noise_alone=largest_line(noise_alone))


def line_spectrum(levels, samples):
    """Samples less their fitted line, and the amplitude of each line of their
    Hann-windowed spectrum without its DC line."""
    residual = samples - np.polyval(np.polyfit(levels, samples, 1), levels)
    window = np.hanning(len(samples))
    spectrum = np.abs(np.fft.rfft(residual * window)) / window.sum() * 2
    return residual, spectrum[1:]


def largest_line(spectrum):
    """Largest line over the median line, in dB."""
    return 20 * np.log10(spectrum.max() / np.median(spectrum))


def linearity_gain(parameters):
    levels = (0.0, FULL_SCALE)
    held = held_sweep(parameters, levels)
    return (held[1] - held[0]) / FULL_SCALE


def calibration(parameters):
    low, high = CALIBRATION_POINTS
    held_low, held_high = held_sweep(parameters, (low, high))
    gain = (held_high - held_low) / (high - low)
    offset = held_low - gain * low
    levels = np.linspace(0.0, FULL_SCALE, POINTS)
    corrected = (held_sweep(parameters, levels) - offset) / gain
    return dict(gain=gain, offset=offset, residual=np.max(np.abs(corrected - levels)))


# ======================================================================
# Documents
# ======================================================================

SOURCE = ('Every figure comes from the Python model, with the parameters that the model bench '
          'fitted at each corner from block runs on the extracted core (capacitance only) and the '
          'other cells\' schematics. The runs are listed in section 2. This record is written by '
          '``model/records.py`` (``make model-records``).')


def paragraph(text):
    return textwrap.fill(text, width=95, break_on_hyphens=False) + '\n'


def title(text):
    return f'{"=" * len(text)}\n{text}\n{"=" * len(text)}\n'


def section(number, text):
    heading = f'{number}. {text}'
    return f'{heading}\n{"=" * len(heading)}\n'


def table(header, rows):
    lines = ['.. list-table::', '   :header-rows: 1', '']
    for row in [header] + rows:
        lines.append('   * - ' + str(row[0]))
        lines.extend('     - ' + str(cell) for cell in row[1:])
    return '\n'.join(lines) + '\n'


def runs_section(number, records):
    rows = [[record['corner'], record['status'], record['commit'], record['date'],
             f'{record["cpu_minutes"]:.2f}',
             f'{record["figures"]["error_mv"]:.4f}' if record['status'] == 'ok' else record['reason']]
            for record in records]
    return (section(number, 'Runs') + '\n'
            + paragraph('Each corner was fitted by one run of the model bench, listed in the next table with '
            'its commit, date, CPU time and the model\'s worst difference from the transistor channel '
            'over its input sweep (output-referred), or the reason the run failed.') + '\n'
            + table(['Corner', 'Status', 'Commit', 'Date', 'CPU time (min)', 'Agreement (mV) or failure'], rows))


def write(path, text, failed):
    Path(path).write_text(text)
    print(f'wrote {path}')
    if failed:
        sys.exit(f'Error: the fit failed at {", ".join(failed)}, which {path} records')


def plot_setup():
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt
    return plt


def document_linearity(records, path, figure):
    plt = plot_setup()
    rows, failed = [], []
    fig, axes = plt.subplots(figsize=(7, 3.5))
    for record in records:
        if record['status'] != 'ok':
            rows.append([record['corner'], 'failed', '', '', ''])
            failed.append(record['corner'])
            continue
        result = linearity(parameters_of(record))
        rows.append([record['corner'], f'{result["gain"]:.5f}', f'{result["offset"] * 1e3:.4f}',
                     f'{result["worst"] * 1e6:.3f}', f'{result["worst_level"] * 1e3:.2f}'])
        axes.plot(result['levels'] * 1e3, result['deviation'] * 1e6, label=record['corner'])
    axes.set_xlabel('input ks - sw (mV)')
    axes.set_ylabel('held output less its line (uV)')
    axes.set_title('Model linearity, 1,000 inputs, read 400 ns after the hold edge')
    axes.grid(True, alpha=0.3)
    axes.legend()
    fig.tight_layout()
    fig.savefig(figure, dpi=100)

    text = (title('Model record: linearity') + '\n' + paragraph(SOURCE) + '\n'
            + section(1, 'Linearity') + '\n'
            + paragraph(f'The model was read at {POINTS:,} inputs from 0 to {FULL_SCALE * 1e3:.0f} mV, 400 ns after the '
            'hold edge, with ks at 0 V and sw at minus the input, as in the gain bench. The next table '
            'gives the straight line fitted to the held output and the largest deviation from it, '
            'output-referred.') + '\n'
            + table(['Corner', 'Gain (V/V)', 'Offset (mV)', 'Largest deviation (uV)', 'At input (mV)'], rows)
            + f'\n.. image:: {Path(figure).name}\n\n'
            + runs_section(2, records))
    write(path, text, failed)


def document_spectrum(records, path, figure):
    plt = plot_setup()
    rows, failed, alone = [], [], []
    fig, axes = plt.subplots(figsize=(7, 3.5))
    for record in records:
        if record['status'] != 'ok':
            rows.append([record['corner'], 'failed', '', ''])
            failed.append(record['corner'])
            continue
        result = ramp_spectrum(parameters_of(record))
        alone.append(result['noise_alone'])
        rows.append([record['corner'], f'{result["rms"] * 1e6:.1f}', f'{result["sigma"] * 1e6:.1f}',
                     f'{result["largest"]:.1f}'])
        axes.semilogx(result['frequency'] / 1e3, 20 * np.log10(result['spectrum']), label=record['corner'],
                      linewidth=0.6)
    axes.set_xlabel('frequency (kHz)')
    axes.set_ylabel('amplitude (dBV)')
    axes.set_title(f'Model output less its line, ramp over {RAMP_SAMPLES} periods')
    axes.grid(True, alpha=0.3)
    axes.legend()
    fig.tight_layout()
    fig.savefig(figure, dpi=100)

    text = (title('Model record: spectrum of a slow ramp') + '\n' + paragraph(SOURCE) + '\n'
            + section(1, 'Spectrum') + '\n'
            + paragraph(f'The input ramps from 0 to {FULL_SCALE * 1e3:.0f} mV over {RAMP_SAMPLES} clock periods, '
            'and sw moves on by its slope over the 400 ns from the hold edge to the read. Each held '
            'sample carries a Gaussian draw (seed 1) of the model\'s input noise, the .noise terms '
            'of the sampled charge and of the hold, times the gain. The straight line fitted to the '
            'held samples is taken out, and the rest is analysed with a Hann window. The next table '
            'gives the rms of that rest, the rms that the noise terms predict, and the largest '
            'line of the spectrum above its median, all at the output. The same draw alone, less its '
            f'line, puts its largest line {max(alone, default=float("nan")):.1f} dB over the median.') + '\n'
            + table(['Corner', 'Rms less the line (uV)', 'Noise terms (uV rms)', 'Largest line over median (dB)'], rows)
            + f'\n.. image:: {Path(figure).name}\n\n'
            + runs_section(2, records))
    write(path, text, failed)


def document_calibration(records, path):
    rows, failed = [], []
    for record in records:
        if record['status'] != 'ok':
            rows.append([record['corner'], 'failed', '', '', ''])
            failed.append(record['corner'])
            continue
        result = calibration(parameters_of(record))
        rows.append([record['corner'], f'{result["gain"]:.5f}', f'{result["offset"] * 1e3:.4f}',
                     f'{result["offset"] / result["gain"] * 1e3:.5f}', f'{result["residual"] * 1e6:.3f}'])
    low, high = CALIBRATION_POINTS
    text = (title('Model record: two-point calibration') + '\n' + paragraph(SOURCE) + '\n'
            + section(1, 'Calibration') + '\n'
            + paragraph(f'Gain and offset are taken from the model\'s held output at {low * 1e3:.0f} mV and '
            f'{high * 1e3:.0f} mV, 400 ns after the hold edge. The offset is given at the output and '
            f'referred to the input. The residual is the largest error of the calibrated reading, '
            f'(held output - offset)/gain against the input, over {POINTS:,} inputs from 0 to '
            f'{FULL_SCALE * 1e3:.0f} mV. The next table lists them.') + '\n'
            + table(['Corner', 'Gain (V/V)', 'Offset (mV, output)', 'Offset (mV, input)', 'Residual (uV, input)'], rows)
            + '\n' + runs_section(2, records))
    write(path, text, failed)


# ======================================================================
# Command line
# ======================================================================

def main(arguments=None):
    parser = argparse.ArgumentParser(description='long records of the sense channel model')
    commands = parser.add_subparsers(dest='command', required=True)
    fitting = commands.add_parser('fit')
    fitting.add_argument('corner')
    fitting.add_argument('output')
    for name in ('linearity', 'spectrum'):
        record = commands.add_parser(name)
        record.add_argument('document')
        record.add_argument('figure')
        record.add_argument('fits', nargs='+')
    calibrating = commands.add_parser('calibration')
    calibrating.add_argument('document')
    calibrating.add_argument('fits', nargs='+')
    options = parser.parse_args(arguments)

    if options.command == 'fit':
        fit(options.corner, options.output)
    elif options.command == 'linearity':
        document_linearity(load(options.fits), options.document, options.figure)
    elif options.command == 'spectrum':
        document_spectrum(load(options.fits), options.document, options.figure)
    else:
        document_calibration(load(options.fits), options.document)


if __name__ == '__main__':
    main()
