from dataclasses import dataclass


@dataclass(frozen=True)
class Finding:
    passed: bool
    subject: str
    text: str

    def line(self, cell):
        mark = "ok  " if self.passed else "FAIL"
        return f"{mark} {cell} {self.subject}: {self.text}"


def passed(subject, text):
    return Finding(True, subject, text)


def failed(subject, text):
    return Finding(False, subject, text)
