"""Equations of the error and noise model

Errors are fractions of an output's share of the reference current, VDS
errors are in volts with the copy's |VDS| less the reference's, and noise
densities are per root hertz. Names ending in _pct are in percent.
"""

import math

import numpy as np

# Pelgrom coefficients of the kit's threshold matching, one device, V um
PELGROM = {
    "sky130_fd_pr__nfet_01v8": 3.356e-3,
    "sky130_fd_pr__pfet_01v8": 5.856e-3,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
    "sky130_fd_pr__pfet_01v8_lvt": 10.89e-3,
}

BAND = 1e6
LIMIT_PCT = 1.5

# the model must track the transistors to a tenth of their own largest error
BOUND_SHARE = 0.1
BOUND_FLOOR_PP = 0.0002


class ModelError(ValueError):
    pass


def mirror_error(gds_per_id, vds_error, leakage, current):
    """e = gds/ID * dVDS + I_leak / ID"""
    current = np.asarray(current, dtype=float)
    if np.any(current <= 0):
        raise ModelError("a mirror current is not positive")
    return gds_per_id * vds_error + leakage / current


def vds_error(offset, shift, gain):
    """dVDS = Vos + shift / A, with shift the amplifier's balanced output less the one its loop needs."""
    gain = np.asarray(gain, dtype=float)
    if np.any(gain <= 0):
        raise ModelError("an amplifier gain is not positive")
    return offset + shift / gain


def divided_vds(vds_dn, vgs_step, vgs_slope, output, output_dn):
    """dVDS of a divided group: the down loop's, plus its cascode's VGS difference to the four-unit
    cascode at equal outputs, plus that difference's change with the output voltage."""
    return vds_dn + vgs_step + vgs_slope * (output - output_dn)


def sourced_error(feed, core):
    """iout_up passes the feed and the up core: (1 + e_feed)(1 + e_core) - 1"""
    return (1 + np.asarray(feed)) * (1 + np.asarray(core)) - 1


def supply_spread_pct(errors):
    """Spread of an output over the supply sweep, as the supply bench takes it."""
    ratio = 1 + np.asarray(errors, dtype=float)
    if ratio.ndim != 1 or len(ratio) < 2:
        raise ModelError("a supply spread needs at least two points")
    return 100 * (ratio.max() - ratio.min()) / ratio.mean()


def agreement_bound_pp(errors, share=BOUND_SHARE, floor=BOUND_FLOOR_PP):
    """Bound on the model's difference from the transistors, in pp:
    share times the largest |error| of the transistors over the sweep, and never below floor."""
    try:
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("the transistors' error sweep is not a list of numbers") from None
    if errors.ndim != 1 or errors.size == 0:
        raise ModelError("the transistors' error sweep is empty")
    if not np.all(np.isfinite(errors)):
        raise ModelError("the transistors' error sweep holds a value that is not finite")
    return max(share * 100 * float(np.max(np.abs(errors))), floor)


def threshold_sigma(model, area):
    """sigma(VT) of a group of devices of one type and total gate area in um2."""
    if model not in PELGROM:
        raise ModelError(f"no matching coefficient for {model}")
    if area <= 0:
        raise ModelError(f"gate area {area} of a {model} group is not positive")
    return PELGROM[model] / math.sqrt(area)


def quadrature(*terms):
    return math.sqrt(sum(term * term for term in terms))


def amplifier_offset_sigma(pair, load, load_to_pair):
    """Input offset of a five-transistor stage from its pair's and its load's VT differences,
    the load's referred to the input by gm_load / gm_pair."""
    return quadrature(pair, load_to_pair * load)


def sourced_noise(feed_gm, vgn_noise, feed_own, transfer, core_own):
    """i_up^2 = |H|^2 ((gm_feed v_vgn)^2 + i_feed^2) + i_core^2"""
    return math.sqrt(transfer ** 2 * ((feed_gm * vgn_noise) ** 2 + feed_own ** 2) + core_own ** 2)


def sunk_noise(gm, vgn_noise, own, gds, amplifier_noise):
    """i_k^2 = (gm v_vgn)^2 + i_own^2 + (gds v_amp)^2"""
    return math.sqrt((gm * vgn_noise) ** 2 + own ** 2 + (gds * amplifier_noise) ** 2)


def band_rms(density, band=BAND):
    """rms over a band, the spot density at 100 kHz taken as flat across it."""
    if band <= 0:
        raise ModelError("band is not positive")
    return density * math.sqrt(band)


def _outside(low, high, mean, sigma):
    """Chance that a normal variable falls outside (low, high)."""
    if sigma == 0:
        return np.where((mean > low) & (mean < high), 0.0, 1.0)
    scale = sigma * math.sqrt(2)
    erfc = np.vectorize(math.erfc)
    return 0.5 * erfc((high - mean) / scale) + 0.5 * erfc((mean - low) / scale)


def budget_yield(low, high, own, shared):
    """Chance that every output's random error falls inside its window."""
    return 1 - budget_fail(low, high, own, shared)


def budget_fail(low, high, own, shared, nodes=(24, 48, 96)):
    """Chance that some output's random error falls outside its window.

    low, high: window of each output's random error in %, which is the
    budget less the systematic error over the supply sweep.
    own: sigma in % of the terms that only that output carries.
    shared: one row per output, one column per shared unit normal, in %.
    The shared terms are integrated by Gauss-Hermite quadrature, with the
    outputs independent once they are fixed. The node count is doubled until
    two counts agree, since an output whose own sigma is small against a
    shared term bends the integrand sharply.
    """
    low, high, own = (np.asarray(x, dtype=float) for x in (low, high, own))
    shared = np.asarray(shared, dtype=float).reshape(len(own), -1)
    if not (len(low) == len(high) == len(own)) or np.any(own < 0):
        raise ModelError("windows and sigmas do not match")
    if np.any(low >= high):
        return 1.0
    if shared.shape[1] == 0:
        return _fail_at(low, high, own, shared, 1)
    last = None
    for count in nodes:
        fail = _fail_at(low, high, own, shared, count)
        if last is not None and abs(fail - last) <= 1e-3 * fail + 1e-15:
            return fail
        last = fail
    raise ModelError("the yield integral does not settle; an output's own sigma is too small "
                     "against a shared term")


def _fail_at(low, high, own, shared, count):
    points, weights = np.polynomial.hermite_e.hermegauss(count)
    weights = weights / math.sqrt(2 * math.pi)
    dims = shared.shape[1]
    mesh = np.meshgrid(*([points] * dims), indexing="ij")
    grid = np.stack([m.reshape(-1) for m in mesh], axis=1) if dims else np.zeros((1, 0))
    weight = (np.prod(np.stack(np.meshgrid(*([weights] * dims), indexing="ij")).reshape(dims, -1), axis=0)
              if dims else np.ones(1))
    means = grid @ shared.T
    inside = np.zeros(len(weight))
    for k in range(len(own)):
        outside = _outside(low[k], high[k], means[:, k], own[k])
        with np.errstate(divide="ignore"):
            inside += np.log1p(-outside)
    # rounding can carry the sum a hair past either end
    return float(min(1.0, max(0.0, np.sum(weight * -np.expm1(inside)))))


# trim DAC, currents in LSB of Iref / 16 with the sensed unit at 4 LSB
TRIM_UNIT_LSB = 4
TRIM_SEGMENTS = 7


def trim_steering(codes=32):
    """Steering bits of each code: quarter, half, then segments 1 to 7 thermometer-coded from the upper bits."""
    rows = []
    for code in range(codes):
        upper = code >> 2
        rows.append([code & 1, (code >> 1) & 1] + [int(upper >= k) for k in range(1, TRIM_SEGMENTS + 1)])
    return np.array(rows, dtype=float)


def trim_currents(unit, sense, sources, shares):
    """I(code) = 4 u (s + sum over steered bits of share_k r_k), in LSB.

    u: the sensed unit's current over a quarter of Iref, s its own mismatch
    factor, r_k each bit's source over its share of a unit. Leading axes of
    unit, sense and sources are draws.
    """
    unit, sense = np.asarray(unit, dtype=float), np.asarray(sense, dtype=float)
    sources, shares = np.asarray(sources, dtype=float), np.asarray(shares, dtype=float)
    if sources.shape[-1] != shares.size or shares.size != 2 + TRIM_SEGMENTS:
        raise ModelError(f"{sources.shape[-1]} trim sources and {shares.size} shares, expected 9 of each")
    if np.any(unit <= 0):
        raise ModelError("the sensed unit's current is not positive")
    steered = (sources * shares) @ trim_steering().T
    return TRIM_UNIT_LSB * unit[..., None] * (sense[..., None] + steered)


def relative_sigma(samples):
    """Sigma of each column's values over its own mean, pooled over the columns.

    samples: one row per mismatch sample, one column per device of a kind.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] < 2 or not np.all(np.isfinite(samples)):
        raise ModelError("a mismatch sigma needs two samples or more of finite currents")
    means = samples.mean(axis=0)
    if np.any(means <= 0):
        raise ModelError("a mismatch sample's mean current is not positive")
    return float(np.sqrt(np.mean(np.var(samples / means, axis=0, ddof=1))))


def trim_draws(unit, ratios, shares, sigma, count, seed):
    """Code currents of count mismatch draws, in LSB.

    sigma holds relative sigmas: "unit", "half" and "quarter" of one source
    each, "reference" of the reference group's current, which scales every
    copy by 1 / (1 + g), and "common" of the copies' common VDS error term.
    """
    shares = np.asarray(shares, dtype=float)
    kinds = {1.0: "unit", 0.5: "half", 0.25: "quarter"}
    if any(float(share) not in kinds for share in shares):
        raise ModelError(f"trim shares {shares.tolist()} are not units, halves and quarters")
    own = np.array([sigma[kinds[float(share)]] for share in shares])
    if any(sigma[name] < 0 for name in ("unit", "half", "quarter", "reference", "common")):
        raise ModelError("a mismatch sigma is negative")
    generator = np.random.default_rng(seed)
    sense = 1 + sigma["unit"] * generator.standard_normal(count)
    sources = np.asarray(ratios, dtype=float) * (1 + own * generator.standard_normal((count, shares.size)))
    gain = (1 + sigma["common"] * generator.standard_normal(count)) / (
        1 + sigma["reference"] * generator.standard_normal(count))
    return trim_currents(unit * gain, sense, sources, shares)


def trim_yield(dnl, inl, nonmonotonic, dnl_limit=0.5, inl_limit=1.0):
    """Share of draws that are monotonic with DNL and INL within their limits."""
    dnl, inl, nonmonotonic = (np.asarray(x, dtype=float) for x in (dnl, inl, nonmonotonic))
    if not (dnl.shape == inl.shape == nonmonotonic.shape) or dnl.size == 0:
        raise ModelError("DNL, INL and monotonicity differ in count")
    good = (nonmonotonic == 0) & (dnl <= dnl_limit) & (inl <= inl_limit)
    return float(np.mean(good))
