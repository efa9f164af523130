"""Lock transient from reset, drawn from the harness's per-cycle traces."""
import numpy as np

FIELDS = ("time_us", "band", "fine", "error_steps", "lock", "lol")


def _spans(time_us, flag):
    """(start, end) of each run of the flag, ending at the next cycle's time."""
    spans, start = [], None
    for k, on in enumerate(flag):
        if on and start is None:
            start = time_us[k]
        elif not on and start is not None:
            spans.append((start, time_us[k]))
            start = None
    if start is not None:
        spans.append((start, time_us[-1]))
    return spans


def plot_lock_transient(path, trace, span_steps, title):
    """PNG of band, fine code and phase error (clipped to +-span_steps) against time in us.

    trace holds equal-length lists under FIELDS; lock is marked at its first rise and lol where high.
    Returns the time of the first lock in us, or None.
    """
    missing = [name for name in FIELDS if name not in trace]
    if missing:
        raise ValueError(f"trace lacks {', '.join(missing)}")
    lengths = {name: len(trace[name]) for name in FIELDS}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"trace fields differ in length: {lengths}")
    if lengths["time_us"] == 0:
        raise ValueError("trace is empty")
    if not span_steps > 0:
        raise ValueError("TDC span must be positive")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_us = np.asarray(trace["time_us"], dtype=float)
    error = np.clip(np.asarray(trace["error_steps"], dtype=float), -span_steps, span_steps)
    lock = np.asarray(trace["lock"], dtype=int)
    lol = np.asarray(trace["lol"], dtype=int)
    first_lock = float(time_us[np.argmax(lock)]) if lock.any() else None

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.2))
    axes[0].step(time_us, trace["band"], where="post", color="C0")
    axes[0].set_ylabel("band")
    axes[1].step(time_us, trace["fine"], where="post", color="C1", linewidth=0.8)
    axes[1].set_ylabel("fine code")
    axes[2].plot(time_us, error, color="C2", linewidth=0.8)
    axes[2].set_ylabel("error (steps)")
    axes[2].set_ylim(-1.1 * span_steps, 1.1 * span_steps)
    axes[2].set_xlabel("time from start write (us)")

    # lock and lol on every panel
    for panel in axes:
        panel.grid(True, alpha=0.3)
        for start, end in _spans(time_us, lol):
            panel.axvspan(start, end, color="C3", alpha=0.15, linewidth=0)
        if first_lock is not None:
            panel.axvline(first_lock, color="k", linestyle="--", linewidth=1)
    if first_lock is not None:
        axes[0].annotate(f"lock {first_lock:.2f} us", (first_lock, 0.5), xycoords=("data", "axes fraction"),
                         xytext=(-4, 0), textcoords="offset points", ha="right", va="center", fontsize=8)
    axes[2].text(0.99, 0.92, "lol high (shaded)" if lol.any() else "lol low throughout",
                 transform=axes[2].transAxes, ha="right", va="top", fontsize=8, color="C3")
    axes[0].set_title(title, fontsize=10)
    figure.align_ylabels(axes)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return first_lock
