# Description of the hand-written cells in tests/cases/pairs, with the project's aims
aims {pair 0.05 summing 35 imbalance 0.05}

cell {
    pairs {{p n}}
    quiet {q}
    summing {s}
    clocks {clk}
    coupling {{p n}}
}
