# ----------------------------------------------------------------------
# cli.py                vorsa command line
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import click

from . import build as builder
from . import cells
from . import sheets
from . import template as template_module
from . import tech
from .char import flow as characteriser
from .macro import flow as block_flow
from .errors import VorsaError
from .files import Outputs, make_folder


class Group(click.Group):
    """Print a VorsaError or a file-system error as one line and exit 1."""

    def invoke(self, context):
        try:
            return super().invoke(context)
        except VorsaError as error:
            click.echo(f"vorsa: {error}", err=True)
            sys.exit(1)
        except OSError as error:
            path = error.filename2 or error.filename
            click.echo(f"vorsa: {path}: {error.strerror or error}", err=True)
            sys.exit(1)


def command_line(context, **defaults):
    """This run's command as typed, leaving out every option at its default; defaults
    gives the default of an option that the command works out for itself."""
    words = ["vorsa", context.info_name]
    for parameter in context.command.params:
        value = context.params[parameter.name]
        if isinstance(parameter, click.Argument):
            words.append(str(value))
        elif parameter.is_flag:
            words += [parameter.opts[-1]] if value else []
        elif parameter.multiple:
            words += [f"{parameter.opts[-1]} {each}" for each in value]
        elif value is not None and value != defaults.get(parameter.name, parameter.default):
            words.append(f"{parameter.opts[-1]} {value}")
    return " ".join(words)


@click.group(cls=Group)
@click.option("--template", "template_path", type=click.Path(path_type=Path), default=None,
              help="row template (default template/hv.toml)")
@click.option("--kit", default=tech.KIT, show_default=True, help="process kit under $PDK_ROOT")
@click.pass_context
def main(context, template_path, kit):
    """Thick-oxide cells and a power-gated macro on IHP SG13G2."""
    context.obj = {"template": template_path, "kit": kit}


@main.group()
def template():
    """The row template."""


@template.command("show")
@click.pass_context
def template_show(context):
    """Print the template."""
    loaded = template_module.load(context.obj["template"])
    rows = loaded.rows()
    width = max(len(label) for label, _ in rows)
    click.echo(f"template {loaded.path}")
    for label, value in rows:
        click.echo(f"  {label:<{width}}  {value}")


@main.command()
@click.argument("names", nargs=-1, required=True)
@click.option("--build", "build_dir", type=click.Path(path_type=Path), default=Path("build"),
              show_default=True, help="output folder")
@click.pass_context
def cell(context, names, build_dir):
    """GDS, CDL, LEF, Verilog and Liberty stub of each named cell.

    A variant's views go to the variants folder of the build folder.
    """
    loaded = template_module.load(context.obj["template"])
    kit = context.obj["kit"]
    tech.kit_root(kit)
    layers = tech.layers(kit=kit)
    for name in names:
        builder.layout_module(name)
    make_folder(build_dir)

    # every view of the run lands together, or none does; a variant has no
    # Liberty, so a run of variants alone leaves the library's as it is
    library = any(name in cells.BUILT for name in names)
    with Outputs() as outputs:
        written = [(name, builder.build_cell(name, loaded, layers, outputs, builder.folder(name, build_dir), kit))
                   for name in names]
        stubs = builder.write_liberty_stubs(outputs, build_dir) if library else []

    # the stubs replace characterised Liberty, so the record of that run goes too
    if library:
        (build_dir / "char" / "run.json").unlink(missing_ok=True)
    for name, gds in written:
        click.echo(f"{name}: {gds}")
    for path in stubs:
        click.echo(f"liberty: {path}")


@main.command()
@click.option("--corner", "corner_names", multiple=True, metavar="NAME",
              help="corner of the specification (default: every one)")
@click.option("--kit-cells", is_flag=True,
              help="characterise the kit cells of signoff/kitref.toml instead of the library")
@click.option("--build", "build_dir", type=click.Path(path_type=Path), default=Path("build"),
              show_default=True, help="build folder")
@click.pass_context
def char(context, corner_names, kit_cells, build_dir):
    """Liberty and Verilog delays from ngspice runs on the extracted netlists."""
    kit = context.obj["kit"]
    tech.kit_root(kit)
    command = command_line(context)
    if kit_cells:
        if corner_names:
            raise VorsaError("--kit-cells takes the corner of signoff/kitref.toml, so no --corner")
        path, count = characteriser.reference(build_dir, command, kit)
        click.echo(f"liberty: {path} ({count} ngspice runs)")
        return
    libraries, verilogs, count = characteriser.library(corner_names, build_dir, command, kit)
    for path in libraries:
        click.echo(f"liberty: {path}")
    for path in verilogs:
        click.echo(f"verilog: {path}")
    if not verilogs:
        click.echo(f"verilog: left as it was, since its delays come from {characteriser.SPECIFY_CORNER}")
    click.echo(f"{count} ngspice runs")


@main.command()
@click.option("-o", "--output", "output_dir", type=click.Path(path_type=Path), default=Path("build/block"),
              show_default=True, help="output folder")
@click.option("--build", "build_dir", type=click.Path(path_type=Path), default=Path("build"),
              show_default=True, help="build folder of the cells")
@click.option("--stages", type=click.IntRange(min=1), default=10, show_default=True,
              help="cells in the chain between pins A and Y")
@click.pass_context
def block(context, output_dir, build_dir, stages):
    """A chain of the row cells placed and routed by OpenROAD, streamed to GDS."""
    loaded = template_module.load(context.obj["template"])
    kit = context.obj["kit"]
    tech.kit_root(kit)
    command = command_line(context)
    record, targets = block_flow.build(loaded, build_dir, output_dir, stages, command, kit)
    for kind in ("odb", "def", "verilog", "gds"):
        click.echo(f"{kind}: {targets[kind]}")
    placed = ", ".join(f"{name} {count}" for name, count in record["instances"].items())
    click.echo(f"{sum(record['instances'].values())} instances ({placed}) on {record['rows']} rows "
               f"of {record['sites']} sites, {record['seconds']} s on {record['threads']} threads")


@main.command()
@click.argument("name")
@click.option("--build", "build_dir", type=click.Path(path_type=Path), default=Path("build"),
              show_default=True, help="build folder")
@click.option("--output", "output_path", type=click.Path(path_type=Path), default=None,
              help="datasheet (default doc/cells/NAME.md)")
@click.pass_context
def datasheet(context, name, build_dir, output_path):
    """Datasheet of a characterised cell beside the kit's own cell, of a
    header finger with its layout method measured, or of the enable driver
    with one column stage simulated."""
    kit = context.obj["kit"]
    tech.kit_root(kit)
    default = Path("doc") / "cells" / f"{name}.md"
    output = output_path or default
    command = command_line(context, output_path=default)
    path = sheets.write(name, build_dir, output, command, kit)
    click.echo(f"datasheet: {path}")


if __name__ == "__main__":
    main()
