import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODE = os.path.join(ROOT, "benches", "code.spice")
SUPPLY = 1.62

# words as altered, with residues a solver could leave on the word's node
WORDS = ["0", "1", "21", "42", "31.9999995", "32.0000004", "62.9999996", "63"]


def deck(words):
    lines = ["gain word drives of the bench fixture", f".param vdd={SUPPLY}", f".include {CODE}"]
    lines += [f"Rload{bit} g{bit}_drive 0 1k" for bit in range(6)]
    lines += [".control", "alterparam code=5", "reset", "op",
              'echo "word alterparam $&v(g5_drive) $&v(g4_drive) $&v(g3_drive) $&v(g2_drive) $&v(g1_drive) $&v(g0_drive)"']
    for word in words:
        lines += [f"alter vcode dc={word}", "op",
                  f'echo "word {word} $&v(g5_drive) $&v(g4_drive) $&v(g3_drive) $&v(g2_drive) $&v(g1_drive) $&v(g0_drive)"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def drives(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 8 and fields[0] == "word":
            found[fields[1]] = [float(value) for value in fields[2:]]
    return found


class CodeWord(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if shutil.which("ngspice") is None:
            raise RuntimeError("ngspice is not installed")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "code.sp")
            with open(path, "w") as handle:
                handle.write(deck(WORDS))
            result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
        cls.output = result.stdout + result.stderr
        cls.drives = drives(result.stdout)

    def bits(self, name):
        self.assertIn(name, self.drives, self.output[-2000:])
        levels = self.drives[name]
        for level in levels:
            self.assertTrue(abs(level) < 1e-6 or abs(level - SUPPLY) < 1e-6, f"{name}: level {level}")
        return sum(1 << (5 - index) for index, level in enumerate(levels) if level > SUPPLY / 2)

    def test_each_word_sets_its_bits(self):
        for word in WORDS:
            with self.subTest(word=word):
                self.assertEqual(self.bits(word), round(float(word)))

    def test_alterparam_sets_the_word(self):
        self.assertEqual(self.bits("alterparam"), 5)

    def test_garbled_output_fails(self):
        with self.assertRaises(ValueError):
            drives("word 5 1.8 0 x 0 0 0\n")
        with self.assertRaises(AssertionError):
            self.bits("no such word")


if __name__ == "__main__":
    unittest.main()
