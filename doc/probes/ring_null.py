# Null case of the ring fit: pure mismatch, s^2 = 1, 100 samples a ring, weighted line fit.
import numpy as np
rng = np.random.default_rng(20261219)
n = np.array([13, 25, 37, 55]); N = 100; trials = 20000
hits = 0; intercepts = []
for _ in range(trials):
    var = np.array([rng.normal(0, np.sqrt(k), N).var(ddof=1) for k in n])
    w = 1.0 / (2 * var**2 / (N - 1))
    A = np.vstack([n, np.ones_like(n)]).T * np.sqrt(w)[:, None]
    slope, icpt = np.linalg.lstsq(A, var * np.sqrt(w), rcond=None)[0]
    intercepts.append(icpt / slope)
i = np.array(intercepts)
print("intercept in stages: sd %.2f, P(<= -1) %.3f, 5th percentile %.2f" % (i.std(), (i <= -1).mean(), np.percentile(i, 5)))
