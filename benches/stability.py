"""Divnotch stability over every code pair"""

from concurrent.futures import ThreadPoolExecutor

import amp
import kick as kick_bench
import rf
from measure import kick, sparams

# Three ngspice runs side by side; the record runs its corners one after another
THREADS = 3


def sparameter_run(tilt):
    """mu from 1 to 100 GHz and the supply current at every depth code of one tilt code."""
    networks, supply = rf.run_sparameters(tilt, f"tilt{tilt}")
    found = {(tilt, code): {"mu_min": sparams.mu_min(network, rf.F_MU_MIN, rf.F_MU_MAX), "supply_ma": supply[code]}
             for code, network in networks.items()}
    lowest = min(found.values(), key=lambda row: row["mu_min"])["mu_min"]
    amp.report(f"tilt code {tilt}: mu at every depth code, lowest {lowest:.4f}")
    return found


def kick_run(tilt):
    """Kick at both end depth codes of one tilt code, with the supply current before each kick."""
    runs = [(tilt * len(amp.DEPTH_ENDS) + index, (tilt, code)) for index, code in enumerate(amp.DEPTH_ENDS)]

    # Give the kick bench no picked tilt code, so each tilt code's files go to its own folder
    supply = kick_bench.run_group(runs, None)
    amp.report(f"tilt code {tilt}: kicked at depth codes {', '.join(map(str, amp.DEPTH_ENDS))}")
    return {pair: {"supply_ma": supply[index]} for index, pair in runs}


def body():
    # Run the kick and S-parameter decks of every tilt code side by side
    with ThreadPoolExecutor(max_workers=THREADS) as pool:
        kicks = [pool.submit(kick_run, tilt) for tilt in amp.TILT_CODES]
        sweeps = [pool.submit(sparameter_run, tilt) for tilt in amp.TILT_CODES]
    mu_rows, kick_rows = {}, {}
    for future in sweeps:
        mu_rows.update(future.result())
    for future in kicks:
        kick_rows.update(future.result())

    # Judge the ringing after every kick
    results = []
    for tilt in amp.TILT_CODES:
        amp.report(f"tilt code {tilt}:")
        for code, decay, growth in kick.judge(kick_bench.folder(tilt, None), amp.DEPTH_ENDS):
            results.append(((tilt, code), decay, growth))
            kick_rows[(tilt, code)].update(decay_ratio=decay, growth_ratio=growth)
    worst_decay, decay_run, worst_growth, growth_run = kick.worst(results)

    # Write both tables
    amp.write_table("stability_mu", [{"tilt": tilt, "code": code, **row} for (tilt, code), row in sorted(mu_rows.items())],
                    ["tilt", "code", "mu_min", "supply_ma"])
    amp.write_table("stability_kick", [{"tilt": tilt, "code": code, **row} for (tilt, code), row in sorted(kick_rows.items())],
                    ["tilt", "code", "decay_ratio", "growth_ratio", "supply_ma"])

    # Name the worst pair, the lower one on a tie
    worst = min(mu_rows, key=lambda pair: (mu_rows[pair]["mu_min"], pair))
    below = sum(row["mu_min"] < 1 for row in mu_rows.values())
    amp.report(f"{below} of {len(mu_rows)} code pairs have mu below 1")
    amp.figures({
        "mu_min": mu_rows[worst]["mu_min"],
        "mu_tilt": worst[0],
        "mu_code": worst[1],
        "mu_pairs_below_one": below,
        "decay_ratio": worst_decay,
        "decay_tilt": decay_run[0],
        "decay_code": decay_run[1],
        "growth_ratio": worst_growth,
        "growth_tilt": growth_run[0],
        "growth_code": growth_run[1],
        "supply_min_ma": min(row["supply_ma"] for row in [*mu_rows.values(), *kick_rows.values()]),
    })


if __name__ == "__main__":
    amp.main(body)
