# =============================================================================
# chaincut.awk         divider run deck less its ring case and control
# =============================================================================
# Writes chain.sp only when the ring case (vdda to rring) and the control
# section were both found, so that a cut that misses fails the include.
/^\.control/ { control = 1 }
/^vdda /     { ring = 1; first = 1 }

!control && !ring && !/^\.end *$/ { lines[++count] = $0 }

/^\.endc/    { control = 0; endc = 1 }
/^rring /    { ring = 0; last = 1 }

END {
    if (!(first && last && endc))
        exit 1
    for (number = 1; number <= count; number++)
        print lines[number] > "chain.sp"
}
