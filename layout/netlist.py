import re
from dataclasses import dataclass, field


@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict = field(default_factory=dict)

    def value(self, key):
        text = self.params[key].lower().strip("{}")
        scale = {"u": 1.0, "n": 1e-3, "f": 1.0, "p": 1e3}
        if text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)


@dataclass
class Subcircuit:
    name: str
    ports: list
    params: dict
    lines: list


PRIMITIVE = re.compile(r"sg13_lv_[np]mos|rppd|rhigh|cap_cmim|sg13g2_\w+")


def read(text):
    subcircuits, current = {}, None
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            params = dict(word.split("=") for word in words[2:] if "=" in word)
            current = Subcircuit(words[1], ports, params, [])
            subcircuits[words[1]] = current
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current.lines.append(words)
    return subcircuits


def flatten(subcircuits, top):
    """Every kit device of top, with nets named by the path of instances (x1/n)."""
    devices = []

    def walk(name, nets, prefix, params):
        circuit = subcircuits[name]
        where = dict(zip(circuit.ports, nets))
        values = {**circuit.params, **params}
        for words in circuit.lines:
            instance = words[0]
            if instance[0].lower() == "c":
                continue
            pins = [word for word in words[1:] if "=" not in word]
            given = dict(word.split("=") for word in words[1:] if "=" in word)
            given = {key: values.get(value.strip("{}"), value) for key, value in given.items()}
            model, pins = pins[-1], pins[:-1]
            mapped = [where.get(pin, pin if not prefix else f"{prefix}/{pin}") for pin in pins]
            path = f"{prefix}/{instance}" if prefix else instance
            if model in subcircuits:
                walk(model, mapped, path, given)
            elif PRIMITIVE.fullmatch(model):
                devices.append(Device(path, model, mapped, given))
            else:
                raise ValueError(f"{path}: unknown model {model}")

    ports = subcircuits[top].ports
    walk(top, ports, "", {})
    return ports, {device.name: device for device in devices}
