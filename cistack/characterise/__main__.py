import argparse
import multiprocessing
import os
import sys
import time
from pathlib import Path

from cistack import kit, logic
from cistack import schematic as schematics
from cistack.cells import CELLS
from cistack.characterise import CharacteriseError, arc, flop, liberty
from cistack.characterise import library_corners as corners
from cistack.characterise import corner as find_corner
from cistack.characterise.cell import area_of, assemble, jobs, pins, run, share_limits


def characterise(names, netlists, lef, work, out, cores):
    started = time.monotonic()
    everything = [(name, corner) for name in names for corner in corners()]
    queue = [(name, corner.name, job) for name, corner in everything if not CELLS[name].physical
             for job in jobs(name, corner, netlists, work)]
    # A flip-flop's constraint searches are the longest jobs, so they start first and no core waits on them at the end
    queue.sort(key=lambda entry: not CELLS[entry[0]].sequential)
    with multiprocessing.get_context("fork").Pool(cores) as pool:
        done = pool.map(run, [job for _, _, job in queue], chunksize=1)
    failed = [error for _, _, error, _ in done if error]
    if failed:
        raise CharacteriseError("\n".join(failed))

    for name in names:
        assembled = []
        for corner in corners():
            results = [(job, result) for (cell, corner_name, _), (job, result, _, _) in zip(queue, done)
                       if cell == name and corner_name == corner.name]
            assembled.append((corner, results, assemble(name, pins(name)[1], CELLS[name].functions, corner, results,
                                                        area_of(Path(lef) / f"{name}.lef", name))))
        share_limits([data for _, _, data in assembled])
        for corner, results, data in assembled:
            path = Path(out) / corner.name / f"{name}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(liberty.flop_group(data) if CELLS[name].sequential else liberty.cell_group(data))
            points = sum(result.points for job, result in results if isinstance(job, arc.Arc) or (isinstance(job, flop.Flop) and job.kind == "launch"))
            seconds = sum(took for (cell, corner_name, _), (_, _, _, took) in zip(queue, done) if cell == name and corner_name == corner.name)
            print(f"{path}: {points} table points, {seconds:.1f} s of ngspice jobs")
        for output in ([assembled[0][2]] if CELLS[name].sequential else assembled[0][2].outputs):
            if output.limit:
                limit = output.limit
                how = f"set at {limit.corner} by {limit.arc}" if limit.reached else "the last load, since no arc reaches the bound at any corner"
                print(f"{name} {getattr(output, 'output', output.name)} max_capacitance {liberty.number(limit.load)} pF, {how}")
    print(f"characterised {' '.join(names)} on {cores} cores in {time.monotonic() - started:.1f} s")


def merge(corner_name, names, out):
    corner = find_corner(corner_name)
    library = f"cistack_{corner.name}"
    text = liberty.merge(corner, [Path(out) / corner.name / f"{name}.lib" for name in names], library)
    path = Path(out) / f"{library}.lib"
    path.write_text(text)
    print(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cistack.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--merge", metavar="CORNER", help="merge the per-cell files of this corner in the order given")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--work", default="build/characterise")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)))
    options = parser.parse_args(argv)
    try:
        unknown = [name for name in options.cells if name not in CELLS]
        if unknown:
            raise CharacteriseError(f"not in the cell table: {' '.join(unknown)}")
        if options.merge:
            merge(options.merge, options.cells, options.out)
        else:
            kit.require(*kit.SIMULATION)
            characterise(options.cells, options.netlists, options.lef, options.work, options.out, options.cores)
    except (kit.KitError, CharacteriseError, schematics.SchematicError, logic.LogicError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"error: {error.filename}: {error.strerror}" if error.filename else f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
