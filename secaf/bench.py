import sys

from secaf import measure, spice, trim


def trimmed_run(name, title, control, environment=None, result=None):
    """Trims the run's sample, then runs `control` on the same circuit text at the run's point.

    A bench that needs the code to write its control lines trims first and passes the result.
    """
    if environment is None:
        environment = spice.Environment.from_signoff()
    if result is None:
        result = trim.trim(environment)
    text = spice.deck(
        title,
        environment.header_text(),
        environment.netlist,
        environment.circuit,
        "\n".join([f"alterparam code={result.code}", *control]),
    )
    log = spice.run(text, environment.folder, name)
    return environment, result, log


def transient(parameters, analysis, name, nodes=()):
    """Control lines that set the drive parameters, run `analysis` and write the differential
    output, then the voltage of each of `nodes`."""
    probes = "".join(f" v({node})" for node in nodes)
    steps = [f"alterparam {parameter}={value:g}" for parameter, value in parameters.items()]
    return steps + [
        "reset",
        f"save v(outp) v(outn){probes}",
        analysis,
        "let differential = v(outp)-v(outn)",
        f"wrdata {name} differential{probes}",
        "destroy all",
    ]


def differential(environment, name):
    """Time and differential output written by `transient`."""
    data = measure.read_table(environment.folder / name, 2)
    return data[:, 0], data[:, 1]


def report(result, figures):
    print(f"trim_code = {result.code}")
    print(f"trim_residual_pct = {result.residual_pct:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(bench, name):
    """Runs a bench function and turns any failure into a message and a non-zero exit."""
    try:
        bench()
    except (spice.SimulationError, ValueError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
