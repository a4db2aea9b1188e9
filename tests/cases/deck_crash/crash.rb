# Deliberate test crash: KLayout is stopped by SIGSEGV, which its own handler reports as a
# crash and turns into exit status 11, as in a crash of the kit's deck.
Process.kill("SEGV", Process.pid)
sleep 10
