"""Cold starts and hops of the real-number model in Icarus, and their result lines."""
import concurrent.futures
import dataclasses
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL_DIR = ROOT / "model" / "rn"

CHANNEL_LINE = re.compile(
    r"channel s=(?P<s>\d+) q=(?P<q>\d+) nint=(?P<nint>\d+) band=(?P<band>\d+) "
    r"gain=(?P<gain>\d+) code=(?P<code>\d+) lock_us=(?P<lock_us>-1\.0+|\d+\.\d+) "
    r"error_ppm=(?P<error_ppm>-?\d+\.\d+) vctrl_v=(?P<vctrl_v>-?\d+\.\d+) "
    r"assertions=(?P<assertions>\d+) release=(?P<release>\d\.\d+) hop=(?P<hop>[01])\Z"
)
INTEGERS = ("s", "q", "nint", "band", "gain", "code", "assertions", "hop")
JOBS = 3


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
@dataclasses.dataclass(frozen=True)
class Case:
    """One Icarus run: a cold start at (s, q), then a hop to hop = (s, q) if given."""
    s: int
    q: int
    nint: int = 17
    release: float = 0.0
    hop: tuple = None
    hold_us: float = 10.0

    @property
    def name(self):
        text = f"{self.s}_{self.q}_{self.nint}_r{round(self.release * 1000):03d}"
        return text + (f"_to_{self.hop[0]}_{self.hop[1]}" if self.hop else "")

    def arguments(self):
        words = [f"+s={self.s}", f"+q={self.q}", f"+nint={self.nint}", f"+release={self.release:.6f}",
                 f"+hold_us={self.hold_us:g}"]
        if self.hop:
            words += [f"+hop_s={self.hop[0]}", f"+hop_q={self.hop[1]}"]
        return words

    def expected(self):
        stages = [(self.s, self.q, self.nint)]
        if self.hop:
            stages.append((self.hop[0], self.hop[1], self.nint))
        return stages


def run_case(image, params_path, case, folder):
    result = subprocess.run(["vvp", "-n", str(image), f"+params={params_path}"] + case.arguments(),
                            cwd=folder, capture_output=True, text=True)
    log = folder / f"channel_{case.name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelRunError(f"model run {case.name} failed, see {log}")
    lines = channel_results(result.stdout)
    if [(line["s"], line["q"], line["nint"]) for line in lines] != case.expected():
        raise ModelRunError(f"run {case.name} reported {len(lines)} channel lines that do not match it, see {log}")
    for stage, line in enumerate(lines):
        if line["hop"] != stage or abs(line["release"] - case.release) > 5e-4:
            raise ModelRunError(f"run {case.name}: line {stage} carries hop={line['hop']} "
                                f"release={line['release']}, see {log}")
    return lines


def run_cases(params_path, cases, folder, jobs=JOBS):
    """Every case, at most jobs at a time; a list of its channel lines for each, in order."""
    params_path = pathlib.Path(params_path).resolve()
    if not params_path.is_file():
        raise ModelRunError(f"no parameter file {params_path}")
    cases = list(cases)
    if not cases:
        raise ValueError("no cases")
    for case in cases:
        if not 0.0 <= case.release < 1.0:
            raise ValueError(f"release {case.release} outside 0 to 1")
    folder = pathlib.Path(folder).resolve()
    image = compile_bench("tb_channels", folder,
                          model_sources() + rtl_sources() + [ROOT / "tb" / "tb_channels.sv"])
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_case, image, params_path, case, folder) for case in cases]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


def run_channels(params_path, channels, folder):
    """One cold start from enable for each (s, q) or (s, q, nint), in order."""
    cases = [Case(*normalise(channel)) for channel in channels]
    if not cases:
        raise ValueError("no channels")
    return [lines[0] for lines in run_cases(params_path, cases, folder)]
