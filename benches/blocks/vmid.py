"""vmid of the filter alone at the bench's corner, from one operating point."""

from dataclasses import dataclass

from benches.blocks.context import BenchError, echoed_once

# track's input pair, its gate the only load on vmid; the channel at vss gives the largest gate leakage
LOAD = "xtrack_input 0 vmid 0 0 sg13_lv_nmos w=4u l=4u ng=1"


@dataclass
class Source:
    volts: float
    supply: float
    vdd: float

    @property
    def power(self):
        """Power that the whole filter draws from vdd, in W."""
        return self.supply * self.vdd


def deck(context):
    """The filter with hold and shift low and vctrl held at vdd/2, as in lock."""
    vdd = context.vdd
    return f"""* filter alone, vmid and its supply current
{context.includes()}
Vdd vdd 0 {vdd:.6g}
Vbench vbench 0 {vdd:.6g}
Vctrl vctrl 0 {vdd / 2:.6g}
xlo lo vbench 0 sg13g2_tielo
xlf vdd 0 vctrl_cp vctrl lo lo vmid lf
{LOAD}
.control
set num_threads=1
op
echo VMID $&v(vmid)
echo IDD $&i(vdd)
echo RUN DONE
.endc
.end
"""


def parse(log, vdd):
    """vmid and the current drawn from vdd; a level outside the rails or a current of the wrong sign fails."""
    volts = echoed_once(log, "VMID")
    # the source's current flows from its + node through it, so the filter's draw is its negative
    supply = -echoed_once(log, "IDD")
    if not 0.0 < volts < vdd:
        raise BenchError(f"vmid of {volts:.4f} V lies outside the rails of {vdd:.3f} V")
    if not supply > 0.0:
        raise BenchError(f"the filter draws {supply * 1e6:.3f} uA from vdd")
    return Source(volts, supply, vdd)


def measure(context):
    return parse(context.run("vmid_op", deck(context)), context.vdd)
