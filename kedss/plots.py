import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kedss.measure import crossings  # noqa: E402


def lock_transient(path, time, traces, window, title, threshold, model_edges=None):
    """vctrl, the phase error of every reference cycle against the window, and the boost level; model_edges
    (edge times, phase errors) overlays the model's step response."""
    reference = crossings(time, traces["ref"], threshold, "rise")
    feedback = crossings(time, traces["fb"], threshold, "rise")
    errors = []
    for edge in reference:
        near = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(near - edge) < 12.5e-9:
            errors.append((edge, near - edge))
    errors = np.array(errors)

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6.5), dpi=90)
    axes[0].plot(time * 1e6, traces["vctrl"], lw=0.8)
    axes[0].set_ylabel("vctrl (V)")
    axes[1].plot(errors[:, 0] * 1e6, errors[:, 1] * 1e9, ".", ms=4, label="run")
    if model_edges is not None:
        edges, modelled = model_edges
        axes[1].plot(np.asarray(edges) * 1e6, np.asarray(modelled) * 1e9, "-", lw=0.9, color="tab:green",
                     label="model")
        axes[1].legend(fontsize=8)
    for sign in (1, -1):
        axes[1].axhline(sign * window * 1e9, color="tab:red", lw=0.8, ls="--")
    axes[1].set_ylabel("fb − ref (ns)")
    axes[2].plot(time * 1e6, traces["boost"], lw=0.8, color="tab:orange")
    axes[2].set_ylabel("boost (V)")
    axes[2].set_xlabel("time (µs)")
    axes[0].set_title(title, fontsize=10)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def phase_noise(path, frequency, densities, ring, title, carrier=960e6):
    """Phase noise at the output by source (timing densities in s²/Hz), the ring free-running and the total."""
    frequency = np.asarray(frequency, dtype=float)
    to_dbc = lambda density: 10 * np.log10((2 * np.pi * carrier) ** 2 * np.maximum(density, 1e-60) / 2)

    figure, axis = plt.subplots(figsize=(6.5, 4.2), dpi=90)
    axis.semilogx(frequency, to_dbc(sum(densities.values())), color="k", lw=3, alpha=0.35, label="total")
    axis.semilogx(frequency, to_dbc(ring), color="0.5", ls="--", lw=1, label="ring, free-running")
    for name, density in densities.items():
        axis.semilogx(frequency, to_dbc(density), lw=1, label=f"{name}, through the loop")
    top = float(np.max(to_dbc(sum(densities.values()))))
    axis.set_ylim(top - 90, max(top + 10, float(np.max(to_dbc(ring[frequency >= 1e5]))) + 5))
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
