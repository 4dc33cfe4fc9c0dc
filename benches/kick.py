"""Divnotch kick bench"""

import os
from concurrent.futures import ThreadPoolExecutor

import amp
from measure import kick

GROUPS = 4
KICK_S = 100e-12
RUN_S = 3.1e-9
STEP_S = 1e-12

# 2 ps kick of 20 mV through the 50 ohm source, 100 ps after the start
SOURCE = f"vkick kick 0 dc 0 pulse(0 20m {KICK_S:.6g} 0.5p 0.5p 1.5p 100n)\nrsource kick rf_in 50"


def folder(tilt, picked):
    """Kick files of the picked tilt code in the run folder, those of an end code in its own."""
    path = amp.work_dir() if tilt == picked else amp.work_dir() / f"tilt{tilt}"
    path.mkdir(exist_ok=True)
    return path


def control(runs, picked):
    lines = []
    for index, (tilt, code) in runs:
        name = folder(tilt, picked).relative_to(amp.work_dir()) / f"kick_code{code}"
        lines += [amp.set_pair(tilt, code), amp.biased_check(index, "run"),
                  f"tran {STEP_S} {RUN_S:.6g} 0 {STEP_S}",
                  "meas tran settled find v(rf_out) at=90p",
                  "meas tran supply_now avg i(vdd) from=10p to=90p",
                  "let kick_supply_ma = -1000*supply_now",
                  f'echo "kick_supply_ma_run{index} = $&kick_supply_ma"',
                  f"wrdata {name}.txt v(rf_out)",
                  f"echo t_kick={KICK_S:.6g} v_settled=$&settled > {name}.par"]
    return "\n".join(lines)


def run_group(runs, picked):
    indices = [index for index, _ in runs]
    first_tilt, first_code = runs[0][1]
    names = ", ".join(f"{tilt}/{code}" for _, (tilt, code) in runs)
    deck = amp.deck(f"kick at tilt/depth codes {names}", SOURCE, "rload rf_out 0 50", control(runs, picked),
                    first_code, first_tilt)
    log = amp.simulate(f"kick_group{indices[0]}", deck)
    amp.bias_currents(log, indices, "run", {index: code for index, (_, code) in runs})
    return amp.code_values(log, "kick_supply_ma", indices, "run")


def body():
    # Every depth code at the picked tilt code, and depth codes 0 and 15 at the tilt bank's end codes
    given = os.environ.get("SIGNOFF_CODE")
    tilt = amp.trimmed_tilt()
    if given is None:
        pairs = [(tilt, code) for code in amp.CODES]
        pairs += [(end, code) for end in amp.TILT_ENDS if end != tilt for code in amp.DEPTH_ENDS]
    else:
        pairs = [(tilt, amp.given_code(given))]
    runs = list(enumerate(pairs))
    groups = [group for group in (runs[start::GROUPS] for start in range(GROUPS)) if group]
    supply = {}
    with ThreadPoolExecutor(max_workers=GROUPS) as pool:
        for found in pool.map(lambda group: run_group(group, tilt), groups):
            supply.update(found)
    for index, (pair_tilt, code) in runs:
        amp.report(f"tilt code {pair_tilt}, depth code {code}: operating supply current {supply[index]:.3f} mA")

    # Judge the ringing of every run
    results = []
    for each in sorted({pair_tilt for pair_tilt, _ in pairs}):
        codes = sorted(code for pair_tilt, code in pairs if pair_tilt == each)
        amp.report(f"tilt code {each}:")
        results += [((each, code), decay, growth) for code, decay, growth in kick.judge(folder(each, tilt), codes)]
    worst_decay, decay_run, worst_growth, growth_run = kick.worst(results)
    amp.figures({"decay_ratio": worst_decay, "growth_ratio": worst_growth,
                 "decay_tilt": decay_run[0], "decay_code": decay_run[1],
                 "growth_tilt": growth_run[0], "growth_code": growth_run[1],
                 "supply_min_ma": min(supply.values()), "tilt": tilt,
                 **({} if given is None else {"code": pairs[0][1]})})


if __name__ == "__main__":
    amp.main(body)
