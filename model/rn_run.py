"""Cold starts of the real-number model in Icarus, one channel a run, and their result lines."""
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL_DIR = ROOT / "model" / "rn"

CHANNEL_LINE = re.compile(
    r"channel s=(?P<s>\d+) q=(?P<q>\d+) nint=(?P<nint>\d+) band=(?P<band>\d+) "
    r"gain=(?P<gain>\d+) code=(?P<code>\d+) lock_us=(?P<lock_us>-1\.0+|\d+\.\d+) "
    r"error_ppm=(?P<error_ppm>-?\d+\.\d+) vctrl_v=(?P<vctrl_v>-?\d+\.\d+) "
    r"assertions=(?P<assertions>\d+)\Z"
)
INTEGERS = ("s", "q", "nint", "band", "gain", "code", "assertions")


class ModelRunError(RuntimeError):
    pass


# SOURCES
def model_sources():
    package = MODEL_DIR / "lisfrac_rn_pkg.sv"
    blocks = sorted(path for path in MODEL_DIR.glob("*.sv") if path != package)
    if not package.exists() or not blocks:
        raise ModelRunError(f"no model sources in {MODEL_DIR}")
    return [package] + blocks


def rtl_sources():
    # the cosimulation wrapper is a top of its own for the loop decks
    sources = sorted(path for path in (ROOT / "rtl").glob("*.sv")
                     if path.name != "lisfrac_loop_cosim.sv")
    if not sources:
        raise ModelRunError("no RTL sources")
    return sources


def compile_bench(top, folder, sources):
    """Icarus image of a testbench, rebuilt only when a source is newer than it."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    if image.exists() and all(path.stat().st_mtime <= image.stat().st_mtime for path in sources):
        return image
    result = subprocess.run(
        ["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-s", top, "-o", str(image)] + [str(path) for path in sources],
        capture_output=True, text=True,
    )
    if result.returncode != 0:
        image.unlink(missing_ok=True)
        raise ModelRunError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return image


# RESULT LINES
def parse_channel_line(line):
    match = CHANNEL_LINE.match(line.strip())
    if not match:
        raise ModelRunError(f"garbled channel line: {line!r}")
    result = {}
    for name, text in match.groupdict().items():
        result[name] = int(text) if name in INTEGERS else float(text)
    return result


def channel_results(text):
    """Every `channel` line of a run's output; any garbled one raises."""
    return [parse_channel_line(line) for line in text.splitlines() if line.startswith("channel")]


def normalise(channel):
    if len(channel) == 2:
        s, q = channel
        nint = 17
    elif len(channel) == 3:
        s, q, nint = channel
    else:
        raise ValueError(f"a channel is (s, q) or (s, q, nint), not {channel!r}")
    return int(s), int(q), int(nint)


# RUNS
def run_channels(params_path, channels, folder):
    """One cold start from enable for each (s, q) or (s, q, nint), in order."""
    params_path = pathlib.Path(params_path).resolve()
    if not params_path.is_file():
        raise ModelRunError(f"no parameter file {params_path}")
    channels = [normalise(channel) for channel in channels]
    if not channels:
        raise ValueError("no channels")
    folder = pathlib.Path(folder).resolve()
    image = compile_bench("tb_channels", folder,
                          model_sources() + rtl_sources() + [ROOT / "tb" / "tb_channels.sv"])

    results = []
    for s, q, nint in channels:
        result = subprocess.run(
            ["vvp", "-n", str(image), f"+params={params_path}", f"+s={s}", f"+q={q}",
             f"+nint={nint}"],
            cwd=folder, capture_output=True, text=True,
        )
        log = folder / f"channel_{s}_{q}_{nint}.log"
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise ModelRunError(f"model run of {s}/{q} failed, see {log}")
        lines = channel_results(result.stdout)
        if len(lines) != 1:
            raise ModelRunError(f"{len(lines)} channel lines for {s}/{q}, see {log}")
        line = lines[0]
        if (line["s"], line["q"], line["nint"]) != (s, q, nint):
            raise ModelRunError(f"run of {s}/{q} reported {line['s']}/{line['q']}, see {log}")
        results.append(line)
    return results
