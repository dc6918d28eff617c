"""Post-processing of the transistor modulator in its test modes: `python3 -m baciq.post_modes` (project root).

The modulator deck (benches/modulator.sp) with its TEST word and DC inputs set by parameters (make testmodes) writes
streams.txt like the normal run; the samples are read as post_modulator reads them (sample n at t_n + T, the last
256 of 288 analysed). Prints, from the same record:

  idle_dbfs   the largest in-band tone: the highest level (dBFS) that spectrum.tone_dbfs reads at any bin within
              4 MHz +- 250 kHz (the window's main lobe over its noise bandwidth, as a tone's level is read in the
              normal run). For TEST 11 (idle channel, both input pairs at VCMI).
  outi_mean, outq_mean   the mean of OUTI and OUTQ as +-1 over the analysed samples. In TEST 01 and 10 (roles
              frozen, each half the low-pass prototype of the loop on its held input) each is one half's
              decision density: the DC read-back of architecture section 1 (python3 -m baciq.frozen_dc combines
              the two codes' runs into each half's gain and offset).
"""
import sys

import numpy as np

from . import post, post_modulator, spectrum

PostError = post.PostError


def idle_dbfs(y):
    """The largest in-band tone of the record y (dBFS) and its bin: (level, bin)."""
    y = np.asarray(y)
    levels = [(spectrum.tone_dbfs(y, int(k)), int(k)) for k in spectrum.band_bins(y.size)]
    if not levels:
        raise ValueError("idle_dbfs: no in-band bins")
    return max(levels)


def stream_mean(bits):
    """Mean of a 0/1 stream read as -1/+1."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise ValueError("stream_mean: the stream is empty")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("stream_mean: the stream holds values other than 0 and 1")
    return float(np.mean(2.0 * bits - 1.0))


def analyse(run_dir, vdd):
    """(idle_dbfs, outi_mean, outq_mean) of the run in run_dir."""
    t, vi, vq = post_modulator.load_wrdata(f"{run_dir}/{post_modulator.STREAMS_FILE}")
    outi, outq = post_modulator.sample_streams(t, vi, vq, vdd)
    outi, outq = outi[post_modulator.N_SETTLE:], outq[post_modulator.N_SETTLE:]
    level, _ = idle_dbfs(spectrum.complex_stream(outi, outq))
    return level, stream_mean(outi), stream_mean(outq)


def _figures(env):
    folder = post.run_dir(env)
    vdd_text = env.get("SIGNOFF_VDD")
    if not vdd_text:
        raise PostError("SIGNOFF_VDD is not set: the logic threshold is unknown")
    vdd = float(vdd_text)
    level, mi, mq = analyse(folder, vdd)
    return [("idle_dbfs", f"{level:.2f}"), ("outi_mean", f"{mi:.5f}"), ("outq_mean", f"{mq:.5f}")]


def main(environ=None):
    return post.report("post_modes", _figures, environ)


if __name__ == "__main__":
    sys.exit(main())
