# Draws the kit's device PCells (KLayout's SG13_dev library) one at a time, each into its own GDS.
# Run with the Python that has the klayout module ($PYTHON_EXE):
#   $PYTHON_EXE layout/pcells.py OUTDIR KEY=TYPE:PARAM=VALUE,... [...]
# e.g. nmos_w2_l0p5_ng1=nmos:w=2u,l=0.5u,ng=1. Exits non-zero if the library or a cell can't be made.
import os
import sys

kit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'python')
sys.path.insert(0, kit)
sys.path.insert(0, os.path.join(kit, 'pycell4klayout-api', 'source', 'python'))
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)


def main(argv):
    outdir = argv[1]
    os.makedirs(outdir, exist_ok=True)
    if pya.Library.library_by_name('SG13_dev') is None:
        sys.exit('pcells: the kit library SG13_dev did not load')
    for spec in argv[2:]:
        key, rest = spec.split('=', 1)
        kind, _, plist = rest.partition(':')
        params = {}
        for item in filter(None, plist.split(',')):
            name, value = item.split('=')
            params[name] = int(value) if name == 'ng' else value
        layout = pya.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(kind, 'SG13_dev', params)
        if cell is None or cell.bbox().empty():
            sys.exit(f'pcells: {kind} {params} gave no cell')
        top = layout.create_cell(key)
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
        top.flatten(True)
        opts = pya.SaveLayoutOptions()
        opts.select_cell(top.cell_index())
        # written under a temporary name and renamed: a draw running beside this one never reads half
        path = os.path.join(outdir, key + '.gds')
        layout.write(f'{path}.{os.getpid()}.tmp', opts)
        os.replace(f'{path}.{os.getpid()}.tmp', path)


if __name__ == '__main__':
    main(sys.argv)
