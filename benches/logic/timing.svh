// seeded timing shared by the logic benches; the including module gives seed and PERIOD

function automatic real uniform();
    return $dist_uniform(seed, 0, 999999) / 1.0e6;
endfunction

// Moves a random time off the nearest clock edge by at least 5% of a cycle, so that the
// reference knows which edge samples it.
task automatic wait_cycles(input real cycles);
    real target, phase;
    target = $realtime + cycles * PERIOD;
    phase = (target - PERIOD / 2.0) / PERIOD;
    phase = phase - $floor(phase);
    if (phase < 0.05 || phase > 0.95) target += 0.1 * PERIOD;
    #(target - $realtime);
endtask
