import os
import subprocess
import sys


def main():
    arguments = sys.argv[1:]
    stale = arguments[:1] == ["--stale"]
    if stale:
        arguments = arguments[1:]
    if len(arguments) < 4 or arguments[2] != "--":
        sys.exit("usage: expect_refusal.py [--stale] OUTPUT WORDS -- COMMAND ...")
    output, words, command = arguments[0], arguments[1], arguments[3:]

    # an earlier good run's file must not survive a failed one
    if os.path.exists(output):
        os.remove(output)
    if stale:
        with open(output, "w") as old:
            old.write("stale\n")

    run = subprocess.run(command, capture_output=True, text=True)
    message = run.stderr.strip()
    problems = []
    if run.returncode == 0:
        problems.append("the writer exited 0")
    if words not in message:
        problems.append(f"the message {message!r} does not name {words!r}")
    leftovers = [name for name in os.listdir(os.path.dirname(os.path.abspath(output)))
                 if name.startswith(os.path.basename(output))]
    if leftovers:
        problems.append(f"files left behind: {leftovers}")
    for problem in problems:
        print("FAIL", problem)
    if problems:
        sys.exit(1)
    print(f"refused: {message}")


main()
