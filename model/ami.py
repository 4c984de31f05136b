"""The nanpam4_tx algorithmic model run through pyibis-ami, and a load check of the board team's files."""

import argparse
import sys
from ctypes import c_double, c_long
from pathlib import Path

import numpy as np
from pyibisami.ami.model import AMIModel, AMIModelInitializer
from pyibisami.ami.parser import parse_ami_file_contents
from pyibisami.ibis.file import IBISModel
from pyibisami.ibis.model import TX_MODEL_TYPES

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build/ami/nanpam4_ami.so"
AMI = ROOT / "ibis/nanpam4.ami"
IBS = ROOT / "ibis/nanpam4.ibs"
POST_CODE_RANGE = (0, 15)


class AmiError(RuntimeError):
    pass


def read_ami(ami=AMI):
    """Root name, reserved and model-specific parameters of an .ami file, as pyibis-ami parses it."""
    ami = Path(ami)
    try:
        text = ami.read_text()
    except OSError as error:
        raise AmiError(f"cannot read the AMI file {ami}: {error}") from error

    # the parser raises on a broken tree and lists a skipped parameter among its warnings
    try:
        errors, warnings, root, _, reserved, specific = parse_ami_file_contents(text)
    except Exception as error:
        raise AmiError(f"pyibis-ami cannot parse {ami}: {error}") from error
    if errors or warnings or not root:
        raise AmiError(f"pyibis-ami cannot parse {ami}: {'; '.join(errors + warnings) or 'no root name'}")

    def value(name):
        if name not in reserved:
            raise AmiError(f"{ami} has no reserved parameter {name}")
        return reserved[name].pvalue

    if value("Init_Returns_Impulse") is not True:
        raise AmiError(f"{ami}: Init_Returns_Impulse must be True")
    if value("GetWave_Exists") is not False:
        raise AmiError(f"{ami}: GetWave_Exists must be False, the library has no AMI_GetWave")
    if value("Modulation") != "PAM4":
        raise AmiError(f"{ami}: Modulation must be PAM4")

    post_code = specific.get("post_code")
    if post_code is None or not hasattr(post_code, "pusage"):
        raise AmiError(f"{ami} has no model-specific parameter post_code")
    if (post_code.pusage, post_code.ptype, post_code.pformat) != ("In", "Integer", "Range") or \
            (post_code.pmin, post_code.pmax) != POST_CODE_RANGE:
        raise AmiError(f"{ami}: post_code must be an In Integer over the range {POST_CODE_RANGE[0]} to "
                       f"{POST_CODE_RANGE[1]}")
    return root, reserved, specific


def load(library=LIBRARY):
    """pyibis-ami's AMIModel bound to the library."""
    library = Path(library)
    if not library.is_file():
        raise AmiError(f"no AMI library at {library} (make ami builds it)")
    try:
        return AMIModel(str(library.resolve()))
    except (OSError, AttributeError) as error:
        raise AmiError(f"cannot load the AMI library {library}: {error}") from error


def apply(impulse, sample_interval, bit_time, post_code, library=LIBRARY, ami=AMI):
    """The impulse after AMI_Init with the post code, as the board team's simulator gets it."""
    root, reserved, _ = read_ami(ami)
    impulse = np.asarray(impulse, dtype=float)
    if impulse.ndim != 1 or impulse.size == 0:
        raise AmiError(f"the impulse must be one row of samples, not an array of shape {impulse.shape}")
    model = load(library)

    # pyibis-ami drops AMI_Init's return value, so we read it as the call returns
    status = []
    model._amiInit.restype = c_long
    model._amiInit.errcheck = lambda result, function, arguments: status.append(result) or result

    initializer = AMIModelInitializer({"root_name": root, "post_code": post_code}, info_params=reserved,
                                      num_aggressors=0, sample_interval=c_double(sample_interval),
                                      bit_time=c_double(bit_time))
    initializer.channel_response = impulse

    # after a refusal pyibis-ami can still fail on the samples per UI, so the library's message goes first
    failure = None
    try:
        model.initialize(initializer)
    except Exception as error:
        failure = error
    message = (model.msg or b"").decode(errors="replace")
    if status != [1]:
        returned = status[0] if status else "nothing"
        raise AmiError(f"AMI_Init of {library} returned {returned}: {message or failure or 'no message'}") \
            from failure
    if failure is not None:
        raise AmiError(f"pyibis-ami failed after AMI_Init of {library}: {failure}") from failure
    return np.array(model.initOut)


def check_files(ibs_path=IBS, ami_path=AMI, library=LIBRARY):
    """Parse the .ibs and the .ami with pyibis-ami and load the library that the .ibs names."""
    ibs_path, ami_path, library = Path(ibs_path), Path(ami_path), Path(library)
    root, _, _ = read_ami(ami_path)
    if not ibs_path.is_file():
        raise AmiError(f"no IBIS file at {ibs_path}")
    try:
        ibis = IBISModel(str(ibs_path), model_types=TX_MODEL_TYPES)
    except Exception as error:
        raise AmiError(f"pyibis-ami cannot parse {ibs_path}: {error}") from error

    warnings = ibis.model_dict.get("warnings", [])
    if warnings:
        raise AmiError(f"pyibis-ami warns on {ibs_path}: {'; '.join(warnings)}")
    models = ibis.model_dict.get("models", {})
    if root not in models:
        raise AmiError(f"{ibs_path} has no [Model] {root}, the root of {ami_path}")
    named = models[root].get_ami_files(is_tx=True)
    if not named[0]:
        raise AmiError(f"[Model] {root} of {ibs_path} names no executable for 64-bit Linux")
    if named != (library.name, ami_path.name):
        raise AmiError(f"[Model] {root} of {ibs_path} names {named[0]} and {named[1]}, "
                       f"not {library.name} and {ami_path.name}")

    # one call with the tap off proves the binding
    unit = np.zeros(8)
    unit[1] = 1.0
    if not np.array_equal(apply(unit, 125e-12, 500e-12, 0, library=library, ami=ami_path), unit):
        raise AmiError(f"{library} changed the impulse with post_code 0")
    return {"component": list(ibis.model_dict["components"]), "model": root, "executable": named}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ibs", type=Path, default=IBS)
    parser.add_argument("--ami", type=Path, default=AMI)
    parser.add_argument("--library", type=Path, default=LIBRARY)
    args = parser.parse_args(argv)
    try:
        found = check_files(args.ibs, args.ami, args.library)
    except AmiError as error:
        print(f"ami check failed: {error}")
        return 1
    print(f"ami check passed: [Model] {found['model']} of {', '.join(found['component'])} "
          f"loads {found['executable'][0]} with {found['executable'][1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
