"""Cold starts, hops and stored-calibration relocks of the real-number model in Icarus, and their result lines."""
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
    r"assertions=(?P<assertions>\d+) lock_off=(?P<lock_off>\d+) lock_off_ppm=(?P<lock_off_ppm>-?\d+\.\d+) "
    r"release=(?P<release>\d\.\d+) hop=(?P<hop>[01]) stored=(?P<stored>[01]) cal_error=(?P<cal_error>[0-7])\Z"
)
REFUSED_LINE = re.compile(
    r"refused s=(?P<s>\d+) q=(?P<q>\d+) nint=(?P<nint>\d+) cal_error=(?P<cal_error>[0-7]) "
    r"held_s=(?P<held_s>\d+) held_q=(?P<held_q>\d+) lost_cycles=(?P<lost_cycles>\d+) "
    r"error_ppm=(?P<error_ppm>-?\d+\.\d+) assertions=(?P<assertions>\d+) "
    r"release=(?P<release>\d\.\d+) hop=(?P<hop>[01])\Z"
)
INTEGERS = ("s", "q", "nint", "band", "gain", "code", "assertions", "lock_off", "hop", "stored", "cal_error",
            "held_s", "held_q", "lost_cycles")
JOBS = 3

# Icarus runs the model at about 0.1 s of one idle core per simulated microsecond. A run gets
# ten times that, so that a loaded machine does not stop a sound run.
WALL_S_PER_US = 1.0
WALL_START_S = 30.0
SETUP_US = 2.0                 # reset, register writes and the restart wait of a stage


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
def parse_line(pattern, line, refused):
    match = pattern.match(line.strip())
    if not match:
        raise ModelRunError(f"garbled {'refused' if refused else 'channel'} line: {line!r}")
    result = {name: int(text) if name in INTEGERS else float(text) for name, text in match.groupdict().items()}
    result["refused"] = int(refused)
    return result


def parse_channel_line(line):
    return parse_line(CHANNEL_LINE, line, False)


def parse_refused_line(line):
    """A channel write that the logic refused: after a hop (hop 1), how the loop held its own
    channel meanwhile, and after a cold start (hop 0), whether the loop started."""
    return parse_line(REFUSED_LINE, line, True)


def result_lines(text):
    """Every `channel` and `refused` line of a run's output, in order; any garbled one raises."""
    lines = []
    for line in text.splitlines():
        if line.startswith("channel"):
            lines.append(parse_channel_line(line))
        elif line.startswith("refused"):
            lines.append(parse_refused_line(line))
    return lines


def failure_lines(text):
    return [line.strip() for line in text.splitlines() if line.startswith("FATAL")]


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
    """One Icarus run: a cold start at (s, q), then a hop to hop = (s, q) or a relock from the
    stored band, code and start tap, if asked for. Every stage ends within stop_us. A nonzero
    settle or quiet is driven onto the SETTLE or QUIET fields past the register block, so that
    counts below its minima can run, and control is CTRL at each enable."""
    s: int
    q: int
    nint: int = 17
    release: float = 0.0
    hop: tuple = None
    stored: bool = False
    hold_us: float = 10.0
    stop_us: float = 80.0
    restart_cycles: int = 20   # from a hop's write to its restart or refusal
    settle: int = 0
    quiet: int = 0
    control: int = 1

    def __post_init__(self):
        if self.hop and self.stored:
            raise ValueError("a run takes a hop or a stored relock, not both")
        if not 0 < self.hold_us < self.stop_us:
            raise ValueError(f"hold of {self.hold_us} us outside a stage of {self.stop_us} us")
        if self.settle and not all(self.settle >> shift & 31 for shift in (0, 5, 10)) or self.settle >> 15:
            raise ValueError(f"SETTLE {self.settle:#06x} has a zero or an unknown field")
        if not 0 <= self.quiet < 64:
            raise ValueError(f"QUIET {self.quiet} outside its six bits")
        if not self.control & 1:
            raise ValueError(f"CTRL {self.control:#x} does not enable")

    @property
    def name(self):
        text = f"{self.s}_{self.q}_{self.nint}_r{round(self.release * 1000):03d}"
        if self.stored:
            text += "_stored"
        return text + (f"_to_{self.hop[0]}_{self.hop[1]}" if self.hop else "")

    def arguments(self):
        words = [f"+s={self.s}", f"+q={self.q}", f"+nint={self.nint}", f"+release={self.release:.6f}",
                 f"+hold_us={self.hold_us:g}", f"+stop_us={self.stop_us:g}",
                 f"+restart_cycles={self.restart_cycles}"]
        if self.hop:
            words += [f"+hop_s={self.hop[0]}", f"+hop_q={self.hop[1]}"]
        if self.stored:
            words.append("+stored=1")
        if self.settle:
            words.append(f"+force_settle={self.settle:04x}")
        if self.quiet:
            words.append(f"+force_quiet={self.quiet}")
        if self.control != 1:
            words.append(f"+control={self.control}")
        return words

    def expected(self):
        """(s, q, nint, hop, stored) of each stage's line."""
        stages = [(self.s, self.q, self.nint, 0, 0)]
        if self.hop:
            stages.append((self.hop[0], self.hop[1], self.nint, 1, 0))
        if self.stored:
            stages.append((self.s, self.q, self.nint, 0, 1))
        return stages

    def wall_limit_s(self):
        """Time-out of the Icarus run, from the longest it can simulate."""
        return WALL_START_S + WALL_S_PER_US * len(self.expected()) * (self.stop_us + SETUP_US)


def text_of(output):
    if output is None:
        return ""
    return output.decode(errors="replace") if isinstance(output, bytes) else output


def run_case(image, params_path, case, folder):
    """The case's result lines, after a check that they are the stages it asked for."""
    log = folder / f"channel_{case.name}.log"
    limit = case.wall_limit_s()
    command = ["vvp", "-n", str(image), f"+params={params_path}"] + case.arguments()
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=limit)
    except subprocess.TimeoutExpired as expired:
        log.write_text(text_of(expired.stdout) + text_of(expired.stderr))
        raise ModelRunError(f"model run {case.name} timed out after {limit:.0f} s, see {log}") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0 or "FATAL" in output:
        reason = "; ".join(failure_lines(output)) or f"exit code {result.returncode}"
        raise ModelRunError(f"model run {case.name} failed ({reason}), see {log}")
    lines = result_lines(result.stdout)
    expected = case.expected()
    if len(lines) != len(expected):
        raise ModelRunError(f"run {case.name} reported {len(lines)} result lines for {len(expected)} stages, "
                            f"see {log}")
    for stage, (line, wanted) in enumerate(zip(lines, expected)):
        got = (line["s"], line["q"], line["nint"], line["hop"], line.get("stored", 0))
        if got != wanted or abs(line["release"] - case.release) > 5e-4:
            raise ModelRunError(f"run {case.name}: line {stage} reports s, q, nint, hop, stored {got} "
                                f"at release {line['release']}, expected {wanted}, see {log}")
    return lines


def run_cases(params_path, cases, folder, jobs=JOBS):
    """Every case, at most jobs at a time; a list of its result lines for each, in order."""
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
