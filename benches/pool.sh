# Simulator slots shared by every bench on the machine, sourced by the scripts that start a
# simulator. A slot is a lock file held for the length of one command, so the number of
# simulators at once never exceeds the slots, whichever configuration or fault started them.
pool_dir=${SIMULATOR_POOL:-${TMPDIR:-/tmp}/fantail-adpll-pool}
# nproc is not used, because it follows OMP_NUM_THREADS, which signoff sets to 1 for a bench
pool_slots=${SIMULATOR_SLOTS:-$(getconf _NPROCESSORS_ONLN)}

# pool_run_wide N COMMAND...: N slots held together, for a tool that runs N threads.
# Waiters sleep on the queue lock in the kernel and only its holder polls the slots, because
# thirty waiters each polling with flock took about a third of a core. The holder keeps the slots
# it has as they come free, so that a stream of one-slot runs cannot starve it. Every lock is
# an open file, so a bench that dies frees its slots and its place in the queue.
pool_run_wide() {
  local width=$1 queue slot descriptor status=0
  local -a held=()
  shift
  (( width <= pool_slots )) || width=$pool_slots
  mkdir -p "$pool_dir"
  exec {queue}>> "$pool_dir/queue.lock"
  flock "$queue"
  while (( ${#held[@]} < width )); do
    for (( slot = 0; slot < pool_slots && ${#held[@]} < width; slot++ )); do
      exec {descriptor}>> "$pool_dir/slot_$slot"
      if flock -n "$descriptor"; then
        held+=("$descriptor")
      else
        exec {descriptor}>&-
      fi
    done
    (( ${#held[@]} == width )) || sleep 0.3
  done
  exec {queue}>&-

  "$@" || status=$?
  for descriptor in "${held[@]}"; do
    exec {descriptor}>&-
  done
  return "$status"
}

pool_run() {
  pool_run_wide 1 "$@"
}
