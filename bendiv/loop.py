import sys

from bendiv import measure
from bendiv.blockfit import fit_filter, fit_oscillator, fit_pump
from bendiv.comparison import aligned_run, probe
from bendiv.decks import Corner, in_parallel, model_files
from bendiv.loopmodel import loop_figures, settle
from bendiv.measure import MeasurementError


def model_bench(corner, fit):
    (fit.icp, fit.ioff, fit.pump_residual), filter_values = in_parallel([
        lambda: fit_pump(corner, fit), lambda: fit_filter(corner)], workers=2)
    resistance, c1, c2 = filter_values
    bandwidth, phase_margin, crossover = loop_figures(fit.icp, fit.kvco, filter_values)
    print(f"icp_ua = {fit.icp * 1e6:.2f}")
    print(f"filter_r_kohm = {resistance / 1e3:.2f}")
    print(f"filter_c1_pf = {c1 * 1e12:.2f}")
    print(f"filter_c2_pf = {c2 * 1e12:.3f}")
    print(f"crossover_mhz = {crossover / 1e6:.3f}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
    print(f"phase_margin_deg = {phase_margin:.2f}")


def main(bench):
    corner = Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    if ".subckt" not in corner.netlist.read_text().lower():
        raise MeasurementError(f"{corner.netlist} holds no subcircuit")
    osdi = model_files(corner)

    fit = fit_oscillator(corner)
    print(f"band = {fit.band}")
    print(f"v_lock_v = {fit.v_lock:.4f}")
    print(f"kvco_mhz_per_v = {fit.kvco / 1e6:.2f}")
    print(f"icp_code = {fit.icp_code}")
    if bench == "model":
        model_bench(corner, fit)
        return

    # the transistor probe needs only the codes and the preset voltage
    (fit.icp, fit.ioff, fit.pump_residual), (transistor_first, chain) = in_parallel([
        lambda: fit_pump(corner, fit),
        lambda: probe("transistor", corner, fit, fit.v_lock, osdi)], workers=2)
    print(f"icp_ua = {fit.icp * 1e6:.2f}")
    print(f"ioff_ua = {fit.ioff * 1e6:.2f}")
    print(f"pump_misfit_fc = {fit.pump_residual * 1e15:.2f}")

    state = settle(corner, fit, osdi)
    print(f"settle_vctrl_v = {state.vctrl:.4f}")
    print(f"settle_phase_ps = {state.phase * 1e12:.1f}")
    print(f"settle_drift_mv = {state.drift * 1e3:.3f}")
    print(f"settle_phase_drift_ps = {state.phase_drift * 1e12:.2f}")
    print(f"settle_slips = {state.slips}")

    model_first, _ = probe("model", corner, fit, state.vctrl, osdi)
    model, transistor = in_parallel([
        lambda: aligned_run("model", corner, fit, state, model_first, 0.0, osdi),
        lambda: aligned_run("transistor", corner, fit, state, transistor_first, chain, osdi)],
        workers=2)
    for kind, run in (("model", model), ("transistor", transistor)):
        print(f"# {kind}: counts {run.counts}, moduli {run.moduli}, "
              f"start error {run.start_error * 1e12:.1f} ps, sign right {run.sign_right}")
    print(f"model_cycles_right = {model.cycles_right}")
    lock_cycles = transistor.cycles_right if (state.settled and transistor.sign_right) else 0
    print(f"lock_cycles = {lock_cycles}")
    print(f"power_mw = {transistor.power * 1e3:.3f}")
    print(f"step_mismatch_pct = {measure.step_mismatch_pct(model.samples, transistor.samples):.2f}")


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["loop"], ["model"]):
        sys.exit("usage: python3 -m bendiv.loop [loop|model]")
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "loop")
    except MeasurementError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
