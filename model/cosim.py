import glob
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WRAPPER = os.path.join(ROOT, "model", "swavelo_logic_cosim.sv")
IMAGE = "swavelo_logic_cosim"

INPUTS = ["ref_clk", "rst_n", "tap64", "lockwin"] + [f"reg_addr{i}" for i in (2, 1, 0)] \
    + [f"reg_wdata{i}" for i in range(7, -1, -1)] + ["reg_we"]
OUTPUTS = ["cfg_clk", "hold", "div_rst"] + [f"band{i}" for i in (3, 2, 1, 0)] \
    + [f"trim{i}" for i in (2, 1, 0)] + ["sel1", "sel0", "out_en", "pd"] \
    + [f"reg_rdata{i}" for i in range(7, -1, -1)] + ["lock", "cal_fail"]

BRIDGE_DELAY = "1p"
COSIM_DELAY = "1p"
EDGE = "50p"

SUBCKT = """.subckt swavelo_logic_cosim {ports} vdd vss
* BRIDGES AND LOGIC
* Every bridge and the cosimulation carry an explicit delay, because the
* XSPICE defaults of 1 ns would shift each logic edge.
ain [{inputs}] [{digital_inputs}] swavelo_logic_in
alogic [{digital_inputs}] [{digital_outputs}] swavelo_logic_core
aout [{bridged_digital}] [{bridged}] swavelo_logic_out
.model swavelo_logic_in adc_bridge (in_low={threshold} in_high={threshold} rise_delay={bridge} fall_delay={bridge})
.model swavelo_logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={threshold} t_rise={edge} t_fall={edge})
.model swavelo_logic_core d_cosim (simulation="ivlng" sim_args=["{image}"] delay={delay})
.ends swavelo_logic_cosim
"""


def compile_logic(run_dir):
    """Compile the wrapper and rtl/ with Icarus into run_dir and return the image path."""
    sources = [WRAPPER] + sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    image = os.path.join(os.path.abspath(run_dir), IMAGE)
    # ngspice lowers the case of sim_args, so the image path must be lower case already.
    if image != image.lower():
        raise ValueError(f"d_cosim needs a lower-case path, got {image}")
    os.makedirs(run_dir, exist_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", image] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def logic_subckt(run_dir, vdd, digital_only=()):
    """Compile the logic into run_dir and return the text of subckt swavelo_logic_cosim.

    Outputs named in digital_only get no analog bridge, so their ports stay unconnected.
    """
    unknown = set(digital_only) - set(OUTPUTS)
    if unknown:
        raise ValueError(f"the logic has no outputs {sorted(unknown)}")
    return logic_text(compile_logic(run_dir), vdd, digital_only)


def logic_text(image, vdd, digital_only=()):
    """Text of subckt swavelo_logic_cosim for an Icarus image at the path image."""
    if image != image.lower():
        raise ValueError(f"d_cosim needs a lower-case path, got {image}")
    bridged = [name for name in OUTPUTS if name not in digital_only]
    return SUBCKT.format(ports=" ".join(INPUTS + OUTPUTS), inputs=" ".join(INPUTS),
                         digital_inputs=" ".join("d_" + n for n in INPUTS),
                         digital_outputs=" ".join("d_" + n for n in OUTPUTS), bridged=" ".join(bridged),
                         bridged_digital=" ".join("d_" + n for n in bridged), threshold=f"{vdd / 2:.4g}",
                         vdd=f"{vdd:.4g}", bridge=BRIDGE_DELAY, edge=EDGE, delay=COSIM_DELAY, image=image)
